# CI times

Measured by .ci/run on 2026-12-21 on 8 cores, at commit a4e91db.

| step | seconds |
|---|---|
| install | 47 |
| unit tests | 471 |
| prove | 1 |
| layouts and LEF | 72 |
| characterisation | 895 |
| check-pins | 2 |
| macros | 256 |
| slice4 flow | 69 |
| trz_slice4 flow | 91 |
| check-block | 8 |
| signoff run trz16 | 777 |
| signoff run trz | 127 |
| tests of the build | 54 |
| total | 2870 |

The characterisation runs took 3030 s in all, the sum of each run's wall time with its Python around ngspice. Half of it, 1515 s, is what the step would take on 2 cores if the runs shared them evenly: an estimate, not a measurement.
