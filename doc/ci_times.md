# CI times

Measured by .ci/run on 2026-12-19 on 8 cores, at commit 0d42caa.

| step | seconds |
|---|---|
| install | 14 |
| unit tests | 262 |
| prove | 0 |
| layouts and LEF | 28 |
| check-pins | 0 |
| signoff run trz16 | 135 |
| signoff run trz | 48 |
| total | 487 |
