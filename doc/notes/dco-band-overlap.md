# DCO band overlap at the three corners

The first runs of the `dco` bench read the carry from coarse 7 to 8, where all four bits change, at 45 to 47%
overlap at slow and fast, because coarse3, the heaviest code line, had not settled after 0.25 ns. Windows that
change coarse3 or a PVT bit now settle for 0.45 ns (`doc/dco.md`, "Simulation").

Every adjacent pair then meets the specification's 20% and the 35% budget (`dco` bench at tt, slow and fast, commit
b3b18e7, `wire_scale` = 1, 4 ps step). The bands are measured at the PVT setting chosen for N = 16, at the ends the
logic can reach (mid 0 with fine 0, mid 7 with fine 64), and the overlap is taken as a share of the narrower band.
The banks share one capacitor device and the legs change drive and not load, so the overlap moves by under 1% over
the corners.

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
