# DCO band overlap at the three corners

Run: the `dco` bench (`signoff sim signoff/sear.toml dco --corner X`) on the transistor DCO with its eight out_buf
loads, one run at each of `tt`, `slow` and `fast` with `wire_scale = 1` and a 4 ps maximum step. The 16 bands are
measured at the PVT setting chosen for N = 16 (setting 3 at `tt`, 6 at `slow`, 1 at `fast`), each at mid 0 with fine 0
(its top) and at mid 7 with fine 64 (its bottom), the ends that the logic can reach. Overlap is the upper end of
the lower band less the lower end of the upper band, as a share of the narrower of the two.

Every pair meets the specification's 20% and the 35% budget. The banks share one device and the PVT legs change
drive and not load, so the overlap moves by under 1% from corner to corner. Pair 7 is the carry from coarse 7 to
8, where all four bits change. The first runs read it at 45% to 47% at `slow` and `fast`, because coarse3, the
heaviest line, had not settled after 0.25 ns. Windows that change coarse3 or a PVT bit now settle for 0.45 ns.

| Pair (lower band, upper band) | tt | slow | fast |
|---|---|---|---|
| 0 (coarse 15, coarse 14) | 36.8% | 36.8% | 36.8% |
| 1 (coarse 14, coarse 13) | 36.8% | 36.9% | 37.0% |
| 2 (coarse 13, coarse 12) | 36.9% | 36.9% | 37.0% |
| 3 (coarse 12, coarse 11) | 37.1% | 37.0% | 37.4% |
| 4 (coarse 11, coarse 10) | 36.9% | 37.0% | 37.1% |
| 5 (coarse 10, coarse 9) | 37.1% | 36.9% | 37.1% |
| 6 (coarse 9, coarse 8) | 36.9% | 36.9% | 37.0% |
| 7 (coarse 8, coarse 7) | 38.2% | 37.8% | 38.0% |
| 8 (coarse 7, coarse 6) | 37.1% | 37.0% | 37.3% |
| 9 (coarse 6, coarse 5) | 37.1% | 37.1% | 37.3% |
| 10 (coarse 5, coarse 4) | 37.2% | 37.1% | 37.3% |
| 11 (coarse 4, coarse 3) | 37.2% | 37.1% | 37.3% |
| 12 (coarse 3, coarse 2) | 37.2% | 37.1% | 37.3% |
| 13 (coarse 2, coarse 1) | 37.3% | 37.0% | 37.5% |
| 14 (coarse 1, coarse 0) | 37.4% | 37.3% | 37.5% |

Band ends in GHz from the same runs (coarse 15 is the slowest band):

| Coarse | tt f_low | tt f_high | slow f_low | slow f_high | fast f_low | fast f_high |
|---|---|---|---|---|---|---|
| 15 | 3.026 | 3.146 | 3.114 | 3.233 | 2.853 | 2.977 |
| 14 | 3.102 | 3.229 | 3.189 | 3.314 | 2.931 | 3.062 |
| 13 | 3.182 | 3.316 | 3.268 | 3.400 | 3.014 | 3.152 |
| 12 | 3.266 | 3.407 | 3.351 | 3.490 | 3.101 | 3.249 |
| 11 | 3.355 | 3.504 | 3.438 | 3.584 | 3.193 | 3.349 |
| 10 | 3.449 | 3.606 | 3.530 | 3.684 | 3.292 | 3.458 |
| 9 | 3.548 | 3.715 | 3.627 | 3.790 | 3.396 | 3.573 |
| 8 | 3.653 | 3.833 | 3.730 | 3.904 | 3.508 | 3.699 |
| 7 | 3.765 | 3.953 | 3.838 | 4.021 | 3.626 | 3.829 |
| 6 | 3.883 | 4.084 | 3.953 | 4.147 | 3.754 | 3.972 |
| 5 | 4.010 | 4.224 | 4.076 | 4.282 | 3.890 | 4.125 |
| 4 | 4.144 | 4.375 | 4.206 | 4.426 | 4.037 | 4.291 |
| 3 | 4.289 | 4.535 | 4.344 | 4.580 | 4.196 | 4.470 |
| 2 | 4.444 | 4.709 | 4.492 | 4.745 | 4.368 | 4.667 |
| 1 | 4.610 | 4.896 | 4.651 | 4.922 | 4.555 | 4.881 |
| 0 | 4.789 | 5.099 | 4.821 | 5.113 | 4.758 | 5.115 |
