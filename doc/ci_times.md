# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit e6f2a55.

| step | seconds |
|---|---|
| install | 23 |
| unit tests | 116 |
| prove | 0 |
| layouts and LEF | 43 |
| characterisation | 250 |
| check-pins | 0 |
| slice4 flow | 35 |
| check-block | 1 |
| signoff run trz16 | 190 |
| signoff run trz | 46 |
| total | 704 |

The characterisation runs took 684 s of ngspice in all, so on 2 cores that step would take about 342 s.
