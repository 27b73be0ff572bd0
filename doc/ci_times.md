# CI times

Measured by .ci/run on 2026-12-19 on 8 cores, at commit 6aa1bd2.

| step | seconds |
|---|---|
| install | 19 |
| unit tests | 2 |
| layouts and LEF | 2 |
| signoff run trz16 | 9 |
| total | 32 |
