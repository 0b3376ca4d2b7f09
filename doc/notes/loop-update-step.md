# Time step at the code updates

To cut the transistor runs' cost, the 1 ps steps from 20 ps ahead of each reference edge to 400 ps past it were
shortened to 120 ps past both edges, which still covers the StrongARM's regeneration (under 50 ps at every corner)
and its precharge. The `loop` run at tt took 11.6% fewer time points with its figures nearly unchanged (TIE 1.05
against 1.00 ps, static phase error 0.22 against 0.18 ps), but the `step` bench read 32.8% against 26.4% (one bench
at tt, commit 5807048 with only the window changed).

The cause is the step size at the code updates. Copy 0 of the RSS chain follows the rising reference edge by at
least 59 ps at tt (`rss_sample_margin_ps`) and a flop delay, and the copies are one DCO period apart, so the
updates at copy 0 and some at copy 1 fall inside the 400 ps window, and the fine units' control nodes settle over a
few hundred ps after each. With 2 ps steps there the transistor loop slewed about 0.3 ps a cycle faster than the
model after the step, against about 0.23 ps with the long window, and the calibration, which holds the code, cannot
take that out.

Both windows stay at 400 ps. Shortening the window after the falling edge alone, where no update falls, took 5.7%
fewer time points but moved the `step` figure at tt from 16.3% to 12.1%, more than a tenth of the limit. Measured
again with the step runs held until the step (commit 80d60fe with the window changed, one bench a corner, outside
CI), the short windows read `step_error_pct` 6.1, 6.9 and 9.5% against 5.9, 9.6 and 13.1%, but the `loop` bench at
slow and fast was not run with them. The slew difference after the step also moves with the start, through the
decisions before the step, not through the time step (`doc/notes/step-start-decisions.md`).
