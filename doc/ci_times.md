# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit 6eda56d.

| step | seconds |
|---|---|
| install | 54 |
| unit tests | 144 |
| prove | 0 |
| layouts and LEF | 69 |
| characterisation | 365 |
| check-pins | 1 |
| slice4 flow | 62 |
| check-block | 2 |
| signoff run trz16 | 241 |
| signoff run trz | 142 |
| total | 1080 |

The characterisation runs took 920 s of ngspice in all, so on 2 cores that step would take about 460 s.
