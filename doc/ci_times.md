# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit e518ecb.

| step | seconds |
|---|---|
| install | 57 |
| unit tests | 64 |
| prove | 0 |
| layouts and LEF | 50 |
| characterisation | 433 |
| check-pins | 1 |
| slice4 flow | 64 |
| check-block | 3 |
| signoff run trz16 | 210 |
| signoff run trz | 112 |
| total | 994 |

The characterisation runs took 1092 s of ngspice in all, so on 2 cores that step would take about 546 s.
