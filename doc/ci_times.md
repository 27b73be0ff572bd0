# CI times

Measured by .ci/run on 2026-12-19 on 8 cores, at commit 4453989.

| step | seconds |
|---|---|
| install | 12 |
| unit tests | 271 |
| prove | 0 |
| layouts and LEF | 27 |
| check-pins | 1 |
| signoff run trz16 | 139 |
| signoff run trz | 43 |
| total | 493 |
