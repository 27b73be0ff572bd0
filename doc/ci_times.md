# CI times

Measured by .ci/run on 2026-12-19 on 8 cores, at commit 5e49a42.

| step | seconds |
|---|---|
| install | 17 |
| unit tests | 68 |
| layouts and LEF | 14 |
| check-pins | 1 |
| signoff run trz16 | 43 |
| signoff run trz | 12 |
| total | 155 |
