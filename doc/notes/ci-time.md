# CI time

CI runs on whichever host it gets, so its time is budgeted at the slower host's rate of 1.4 simulated ns of the
whole transistor deck a CPU minute. CI must take under 100 minutes there, against the limit of 120. The budgets of
a run at 1.4 are step 88, loop 75, model 40, dco 8, flow 20 and phases 15 CPU minutes, the block decks together 15
and the logic 5, with 720 for all runs, and each planted fault's rerun must stay under 10 CPU minutes a corner. The
CPU table (`scripts/cpu_table.tcl`) converts every run by one host factor, the median of the deck rates that the
`loop` and `step` benches print (`rate_ns_per_cpu_min`, `calibration_rate_ns_per_cpu_min`) over the reference
host's rate for the core's device count. That rate is 1.4 for the 1,467 devices of 26cb008 and scales inversely
with the count, since a transistor run costs by the device, so a core with fewer devices shows as cheaper. A fixed
yardstick deck of kit inverters was tried as the host's measure instead. Beside the deck under the load of a few
other runs it ran at 1.06 and 1.13 times the deck's rate, but in the CI run of 1bc7a7e, under the load of every run
at once, at 0.90 times, so its ratio to the deck moves with the load by more than the gains it was to show, and
it went. The block decks, the detector bench and the logic bench print their own CPU minutes; before that the
table counted their wall minutes, most of it waiting for a core.

The clean-clone CI runs, with the CI's own wall minutes in parentheses where the record gives them. A dash marks a
figure the record does not hold.

| Commit | Host rate (ns a CPU minute) | Sign-off (wall minutes) | Sign-off at 1.4 (minutes) | Worst step / loop / model at 1.4 (CPU minutes) | Tests |
|---|---|---|---|---|---|
| 5807048 | - | - (127.5) | - | - | - |
| a759f44 | 1.8 | 89.5 | - | - | - |
| 80d60fe | 3.4 to 3.8 | 45.9 | - | - | - |
| 06d6354 | 3.4 to 4.0 | 48 | - | - | - |
| 24cb4a5 | 1.46 to 1.51 | 115 | - | - | - |
| 7b305e8 | - | - | about 107 | - | - (`model` stopped at fast) |
| 6e5112c | 2.88 | 54.5 (54.6) | about 112 | 94.3 / 74.4 / 43.8 | 294 passed, 0 failed |
| 1d1047f | 2.93 | - (54.8) | about 115 | - / 76 / 48 | - |
| 48a3129 | 2.21 | 79.5 (about 82) | about 126 | 93.0 / 73.4 / 39.6 | 363 passed, 0 failed |
| ac6cf3c | 2.91 | 52.2 (about 57) | about 108 | 94.3 / 82.3 / 52.1 | 420 passed, 0 failed |
| 52b5fcd | 2.63 | 71.9 (72) | about 135 | 92.5 / 78.8 / 47.7 | 445 passed, 0 failed |
| 26cb008 | 3.10 | 68.8 (69.0) | about 152 | 93.4 / 84.8 / 55.3 | - |
| b329b0c | 2.38 | 64.3 (64.4) | about 105 | 87.6 / 76.3 / 51.0 | 478 passed, 0 failed |

Two runs of the same code (6e5112c and 1d1047f) differ by about 5% after conversion. The sign-off of 48a3129 shared
its cores with runs outside CI, which inflates its figure. Since 52b5fcd the sign-off ends with the planted faults,
and the circuit fault sets their time, because at fast the doubled legs leave every N within reach and the `model`
bench runs to its end on the patched copy. In 52b5fcd the runs ended 53.1 minutes in (about 100 at 1.4) and the
faults took 18.8 more. In 26cb008 the runs took 48.4 minutes (about 107 at 1.4) and the faults 20.4 (about 45), and
the worst `dco` and `flow` runs read 12.2 and 27.7 CPU minutes at 1.4.

## Where the time goes

- Device evaluation dominates, at 87% of the time in the whole transistor deck, with every time point at the step
  bound.
- A transistor run costs its simulated time, as looser tolerances or gear integration change its Newton iterations
  by under 3%.
- The paced 1 ps windows around the reference edges cost 13 to 15% of a transistor run.
- The plain block decks run after the transistor runs and mostly wait for a core
  (`doc/notes/signoff-short-bench-timeout.md`).

## Changes kept for their cost

- The `loop` bench compares 20 cycles, not 24, which saves 16 ns of transistor run.
- The `loop` run ends 0.2 ns past the `fb` edge that closes the last compared cycle and the `step` run at its last
  compared edge, because no figure reads further.
- The setting sweep runs as two halves at once, which halves the wait before a transistor run and moved the law by
  0.05% (tf).
- The unit tests run beside the sign-off, about 6 minutes off the wall time.
- Runs from reset end 100 cycles after lock first rises, not at 5 µs, about a quarter of their cycles, with the
  lock times and settled codes at tt as before.
- Every run has a job of its own and all start at once, `step` at nice -15, `loop` -10 and `model` -5, with the
  short benches after them, so each `step` run keeps a core (commit 14b78f8).
- The PVT and band bits of the code register are static latches (`code_latch`, 8 devices against 16), since they
  change only during the searches: 56 devices fewer in every transistor run, 1,411 in the core.
- The `model` bench runs the sequencer from reset at N = 16 on the DCO law before its transistor run, so that a law
  that can't lock stops it after the sweeps, and measures the detector's offset beside the core in place; its fine
  gains at each N come from four codes, not six.
- The `dco` bench sizes its windows from the corner's own ranges at tt and fast and settles for as long as each
  change of code needs, 15, 7 and 20% less simulated time at tt, slow and fast.
- The `flow` bench checks the SDC after synthesis and stops there when a register is unclocked, and pads every
  cell by one site, which cut pin access from 3.6 to 1.0 CPU minutes (`doc/logic.md`, "Layout").

## Current budget

The latest figures are in the CPU table that `make check` prints at the end of every CI run.

In b329b0c the runs took 464 CPU minutes, 58 on each of the 8 cores, and ended 60.7 minutes in, so the
sign-off was bound by its total CPU rather than by its longest run. The `model` bench there carries the DCO laws
of the temperature drift case, one or two a corner, 1 to 5 CPU minutes.

Latest clean-clone CI run recorded here: b329b0c.
