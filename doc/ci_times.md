# CI times

Measured by .ci/run on 2026-12-20 on 8 cores, at commit 3348433.

| step | seconds |
|---|---|
| install | 45 |
| unit tests | 279 |
| prove | 0 |
| layouts and LEF | 93 |
| characterisation | 459 |
| check-pins | 2 |
| macros | 220 |
| slice4 flow | 67 |
| trz_slice4 flow | 92 |
| check-block | 7 |
| signoff run trz16 | 798 |
| signoff run trz | 111 |
| tests of the build | 41 |
| total | 2215 |

The characterisation runs took 1991 s in all, the sum of each run's wall time with its Python around ngspice. Half of it, 995 s, is what the step would take on 2 cores if the runs shared them evenly: an estimate, not a measurement.
