# DCO band overlap at the three corners

Run: `tclsh benches/dco.tcl` on the transistor DCO with its eight out_buf loads, one run at each of `tt`, `slow` and
`fast` with `wire_scale = 1`, started directly with a header like signoff's (corner models, `.temp` and the corner
parameters) and the leaf netlists from `scripts/netlist.tcl`. The bench steps the code in one ngspice run with a 4 ps
maximum step. Each band is measured at mid 0 with fine 0 (its top) and at mid 7 with fine 64 (its bottom), the ends that
the logic can reach. Overlap is the upper end of the lower band less the lower end of the upper band, as a share of the
narrower of the two.

Every pair meets the specification's 20% and the plan's 35% at typical and 25% at the worst corner. The banks share one
device, so the overlap moves by under 1% from corner to corner. Pair 7 is the carry from coarse 7 to 8, where all four
bits change.

| Pair (lower band, upper band) | tt | slow | fast |
|---|---|---|---|
| 0 (coarse 15, coarse 14) | 37.0% | 37.0% | 36.9% |
| 1 (coarse 14, coarse 13) | 37.0% | 37.0% | 37.0% |
| 2 (coarse 13, coarse 12) | 37.0% | 37.0% | 37.0% |
| 3 (coarse 12, coarse 11) | 37.0% | 37.3% | 37.1% |
| 4 (coarse 11, coarse 10) | 37.0% | 37.1% | 37.1% |
| 5 (coarse 10, coarse 9) | 37.1% | 37.1% | 37.1% |
| 6 (coarse 9, coarse 8) | 37.1% | 37.1% | 37.1% |
| 7 (coarse 8, coarse 7) | 38.1% | 37.6% | 38.8% |
| 8 (coarse 7, coarse 6) | 37.2% | 37.2% | 37.2% |
| 9 (coarse 6, coarse 5) | 37.2% | 37.2% | 37.3% |
| 10 (coarse 5, coarse 4) | 37.3% | 37.2% | 37.4% |
| 11 (coarse 4, coarse 3) | 37.4% | 37.3% | 37.4% |
| 12 (coarse 3, coarse 2) | 37.4% | 37.3% | 37.5% |
| 13 (coarse 2, coarse 1) | 37.4% | 37.4% | 37.5% |
| 14 (coarse 1, coarse 0) | 37.5% | 37.4% | 37.6% |

| Corner | Least overlap | Specification (20%) | Plan (35% tt, 25% worst) |
|---|---|---|---|
| tt | 37.0% | met | met |
| slow | 37.0% | met | met |
| fast | 36.9% | met | met |

Band ends in GHz from the same runs (coarse 15 is the slowest band):

| Coarse | tt f_low | tt f_high | slow f_low | slow f_high | fast f_low | fast f_high |
|---|---|---|---|---|---|---|
| 15 | 2.989 | 3.115 | 2.173 | 2.261 | 3.881 | 4.057 |
| 14 | 3.068 | 3.201 | 2.228 | 2.321 | 3.992 | 4.179 |
| 13 | 3.152 | 3.292 | 2.286 | 2.384 | 4.110 | 4.308 |
| 12 | 3.240 | 3.388 | 2.348 | 2.451 | 4.234 | 4.445 |
| 11 | 3.333 | 3.491 | 2.413 | 2.522 | 4.367 | 4.591 |
| 10 | 3.432 | 3.599 | 2.481 | 2.597 | 4.508 | 4.747 |
| 9 | 3.537 | 3.715 | 2.554 | 2.676 | 4.658 | 4.913 |
| 8 | 3.649 | 3.841 | 2.631 | 2.762 | 4.819 | 5.100 |
| 7 | 3.768 | 3.970 | 2.713 | 2.851 | 4.991 | 5.285 |
| 6 | 3.895 | 4.112 | 2.800 | 2.948 | 5.176 | 5.493 |
| 5 | 4.031 | 4.263 | 2.893 | 3.051 | 5.375 | 5.718 |
| 4 | 4.177 | 4.427 | 2.992 | 3.162 | 5.590 | 5.963 |
| 3 | 4.333 | 4.603 | 3.098 | 3.281 | 5.823 | 6.229 |
| 2 | 4.502 | 4.795 | 3.213 | 3.409 | 6.076 | 6.519 |
| 1 | 4.685 | 5.003 | 3.336 | 3.548 | 6.353 | 6.840 |
| 0 | 4.884 | 5.230 | 3.469 | 3.699 | 6.657 | 7.193 |

The range row is not met at `slow` or `fast` (see `dco-corner-coverage.md`).
