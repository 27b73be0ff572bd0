# CI times

Measured by .ci/run on 2026-12-19 on 8 cores, at commit 70d939e.

| step | seconds |
|---|---|
| install | 16 |
| unit tests | 4 |
| layouts and LEF | 5 |
| signoff run trz16 | 7 |
| signoff run trz | 17 |
| total | 49 |
