# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit 40ac8b5.

| step | seconds |
|---|---|
| install | 53 |
| unit tests | 55 |
| prove | 0 |
| layouts and LEF | 55 |
| characterisation | 363 |
| check-pins | 2 |
| macros | 247 |
| slice4 flow | 93 |
| trz_slice4 flow | 108 |
| check-block | 9 |
| signoff run trz16 | 444 |
| signoff run trz | 116 |
| total | 1545 |

The characterisation runs took 977 s of ngspice in all, so on 2 cores that step would take about 488 s.
