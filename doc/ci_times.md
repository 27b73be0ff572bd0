# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit 349e502.

| step | seconds |
|---|---|
| install | 22 |
| unit tests | 122 |
| prove | 0 |
| layouts and LEF | 40 |
| characterisation | 189 |
| check-pins | 0 |
| slice4 flow | 26 |
| check-block | 1 |
| signoff run trz16 | 142 |
| signoff run trz | 29 |
| total | 571 |

The characterisation runs took 499 s of ngspice in all, so on 2 cores that step would take about 249 s.
