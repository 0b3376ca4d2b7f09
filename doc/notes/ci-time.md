# CI time

CI runs on whichever host it gets, and hosts differ 2.7 times in speed, so the budgets are set at the slower
host's rate of 1.4 simulated ns of the whole transistor deck a CPU minute: CI under 100 minutes there (the limit
is 120), and a corner's benches within dco 8, model 40, loop 75 and step 90 CPU minutes. The CI table
(`scripts/cpu_table.tcl`, printed by `make check`) converts each bench's CPU minutes by the median of the deck
rates the `loop`, `step` and `model` benches print (`rate_ns_per_cpu_min`, `calibration_rate_ns_per_cpu_min`).
The `dco` bench prints its CPU minutes but no deck rate, because its sweep decks hold the ring alone, and the
block benches are plain decks that the sign-off runs and print neither; the table counts their wall minutes.

The clean-clone CI run of commit 5807048 took 127.5 minutes, with 784 CPU minutes of benches: step 92 to 99 a
corner, loop 72 to 80 and model 50 to 53. That of 24cb4a5, on the slower host (1.46 to 1.51 ns a CPU minute),
took 115 minutes with 838 CPU minutes of benches: step 104 to 112, loop 71 to 78 and model 44 to 49 a corner; the
step's 133.8 ns transistor run alone took about 92 minutes on one thread.

## Where the time goes

Three quarters of it is transistor runs. In the whole transistor deck (3,911 equations, about 1,500 BSIM-CMG
devices) 87% of the time is the device load, every time point is at the step bound (2 ps, 1 ps in the paced
windows), and a time point takes 3.2 Newton iterations. Looser `vntol`, `abstol` or `reltol`, or gear
integration, changed the iterations of a 0.5 ns piece by under 3%, so a transistor run costs its simulated time
and nothing else moves it much. The `loop` run at tt simulated 103.5 ns at 1.64 ns a CPU minute, and the
`step` run 135.5 ns.

The model runs spent most of their time points around the edges of the guarded DCO phases: 29 time points a
DCO period, a quarter of them rejected, against 10 steps of 25 ps.

The CPU time of one run also depends on the machine's load. The same 317-cycle model run took 12.4 CPU seconds
on a quiet machine and 25 to 31 with seven other runs going, and a transistor calibration run 159 against 354.
The figures below are from runs with four to eight others going, as in CI.

## What changed

| Change | Effect on cost | Effect on figures | Kept |
|---|---|---|---|
| Model DCO: steps end just past the divider and RSS clock edges, output edges read from the DCO's phase, reference falling edges guarded | a 60-cycle run 45,808 Newton iterations against 105,882; `model` bench at tt 28.2 CPU minutes with the divider clock guarded alone | fb error within 0.014 ps of the old model over 60 cycles; lock time, bandwidths and DCO figures of the `model` bench at tt within their run-to-run spread | yes |
| 1 ps steps to 120 ps past both reference edges, not 400 | 11.6% fewer time points | `loop` at tt: TIE 1.05 (1.00), static phase error 0.22 (0.18); `step` at tt 32.8% (26.4%) | no, `doc/notes/loop-update-step.md` |
| 1 ps steps to 120 ps past the falling edge only | 5.7% fewer time points | `step` at tt 12.1% against 16.3% from the same start | no, `doc/notes/loop-update-step.md` |
| 20 compared cycles in the `loop` bench, not 24 | 16 ns of transistor run | the lock judgement and the figures use all 20 | yes |
| Calibration over one reference cycle from 1.5 ns, not two | 5.85 ns calibration run, not 10.43 | the mean period within 0.3 and 0.7 fs of two cycles (1/64 LSB is 0.68 fs); the anchor fb edge within 0.017 ps | yes |
| Transistor runs end 0.2 ns past the fb edge that closes the last compared cycle | 0.4 of a cycle | none, the data used ends there | yes |
| Start code of `loop` and `step` by a short search, not the sequencer from reset | no reset run and no band fit | the same code at tt, slow and fast as the search of one fit finds | yes |
| DCO sweeps as two halves at once | the waiting before a transistor run halves | the law moved by 0.05% (tf) | yes |
| Detector offset on transistors beside the first DCO sweep, one bisection of eight probes to 0.08 ps | 1.1 to 1.4 CPU minutes a bench, no wall time | the model's detector takes the corner's offset, within 0.05 ps of the `bbpd` bench's | yes |
| The core in place for 13.15 ns, not 5.85: one row of the fine array flipped after the first period, for the fine gain and the block delays; the model bench runs it too | 180 to 205 CPU seconds against 105 to 120 in the `loop` and `step` benches, and 196 to 225 more in the `model` bench (one bench a corner of e225722) | every model run takes the delays of `fb`, `rm_clk` and the code registers, and the `loop` and `step` runs start from one state: `locked` 1 at every corner, `step` 1.1, 0.8 and 1.3% | yes |
| Unit tests beside the sign-off | about 6 minutes off the wall time | none | yes |
| 1 ps steps to 120 ps past both reference edges, measured again with the step runs held until the step (commit 80d60fe with the window changed, one bench a corner, outside CI) | transistor CPU 8.5 to 11.6% lower than in the CI run of 80d60fe, which ran under more load | `step` 6.1, 6.9 and 9.5% at tt, slow and fast (5.9, 9.6 and 13.1%); `loop` at tt locked 1, TIE 1.20 (1.20), static phase error 0.18 (0.15), drift -0.48 (-0.02) ps | not yet: the `loop` bench at slow and fast has not run with it |
| `loop` runs at a lower priority than `step` | the `step` runs' sweeps and calibrations, about 10 of their first minutes, share the cores with fewer runs | none | yes |
| `step` compares 24 cycles after the step, not 30: the response crosses zero 17 cycles after it at tt and peaks 27 after | 24 ns of transistor run, 109.8 ns in place of 133.8 | `step` at tt 0.94% (1.1%), commit 7b305e8 outside CI | yes |
| Calibration in place: the period after the flipped row over half a reference cycle, the register clock bounded at 9/N of a cycle | 10.65 ns at N = 16, not 13.15 | fine unit in place 43.69 fs at tt as before; `loop` at tt locked 1, TIE 1.133 (0.99), static phase error 0.157 (0.14) ps, commit 7b305e8 outside CI | yes |
| The `model` bench's calibration takes the delays alone: the row flips before the first register clock | 7.8 ns, not 13.15 (5.8 ns left the divider's first edge out of the run at fast, commit 7b305e8) | at tt `fb` 40.37 ps after the output, `rm_clk` 62.33 and the registers 67.22 ps, against 40.35, 56.42 and 66.95 in the `loop` bench, which holds another code (`rm_clk` read 5 to 8 ps later in the `model` bench before as well) | yes |
| Runs from reset end 100 cycles after lock first rises, not at 5 us | about a quarter of their cycles | lock times and settled codes as before at tt | yes |
| Tones every 0.5 MHz from 1.5 to 5.5 MHz and a run with no tone for the linearised bandwidth | about 2.4 CPU minutes more a corner here | the bandwidth is the linearised loop's (`doc/model.md`) | yes |
| One job a run of the sign-off (29), `step` at nice -15, `loop` -10, `model` -5, the short benches after them (commit 14b78f8) | every run starts at once; the `step` runs keep a core each | none | yes |
| Every bench may take 150 minutes, as the short benches wait behind the transistor runs (commit f3bb533) | none; at 30 minutes `dco`, `phases`, `bbpd` and `code_reg` timed out in the clean-clone run of ddd55cc | none | yes |
| The `step` run holds one cycle before the step, not two, and ends at its last compared edge | 101.8 ns of deck in place of 109.8 | `step` at tt 1.24% (1.3% in the CI run of 48a3129), outside CI | yes |
| The `model` bench's 54 tone runs a corner cut to three at N = 16, the bandwidth in use at all five N, two more local fits, spur windows of 254 cycles, not 200 | `model` bench at tt 19.1 CPU minutes outside CI at commit d054215, 33.6 in the CI run of 48a3129 | the bandwidth row is the loop in use (`doc/model.md`) | yes |

## Result

Clean-clone runs of the same benches, on the same 8 cores, show how much the host's speed moves the CPU
minutes. The spec items of a `.ci/run` of commit a759f44 took 89.5 minutes with the transistor deck at 1.8 ns a CPU
minute, that of 80d60fe 45.9 minutes in all at 3.4 to 3.8, that of 06d6354 48 minutes at 3.4 to 4.0, and that of
24cb4a5 115 minutes at 1.46 to 1.51. CPU minutes a corner, where the block benches that print no CPU time count
their wall minutes:

| Bench | a759f44 tt / slow / fast | 06d6354 tt / slow / fast | 6e5112c tt / slow / fast | 6e5112c at 1.4 ns a CPU minute | 48a3129 tt / slow / fast | 48a3129 at 1.4 | Budget at 1.4 |
|---|---|---|---|---|---|---|---|
| dco | 8.3 / 7.6 / 8.6 | 4.1 / 3.7 / 4.2 | 5.0 / 4.6 / 5.1 | 10.3 / 9.4 / 10.5 | 6.3 / 5.9 / 6.6 | 10.0 / 9.4 / 10.5 | 8 |
| model | 27.7 / 25.8 / 29.6 | 20.0 / 19.4 / 21.1 | 22.8 / 21.9 / 23.8 | 43.8 / 43.7 / 42.3 | 33.6 / 32.5 / 34.4 | 38.1 / 39.2 / 39.6 | 40 |
| loop | 54.7 / 51.4 / 56.5 | 31.0 / 29.0 / 32.2 | 35.6 / 34.2 / 36.9 | 73.8 / 74.4 / 74.1 | 44.6 / 42.1 / 48.4 | 72.1 / 72.6 / 73.4 | 75 |
| step | 79.3 / 75.5 / 82.6 | 42.3 / 40.0 / 44.1 | 44.1 / 41.5 / 45.5 | 92.4 / 94.3 / 93.3 | 52.8 / 48.8 / 59.7 | 90.4 / 91.0 / 93.0 | 90 |
| phases (slow alone) | | | | | 9.2 | 14.5 | 15 |
| all benches | 593 | 333 | 368 | 759 | 482 | 744 | |

The `.ci/run` of commit 6e5112c, which has the step window of 24 cycles, the calibration of 10.65 ns (7.8 in the
`model` bench), the runs from reset that end 100 cycles after lock and the linearised bandwidth's nine tones and run
with no tone, took 54.6 minutes in all, "294 passed, 0 failed" and SIGNOFF OPEN with 17 of 25 spec items. The whole
transistor deck ran at 2.88 ns a CPU minute (median of the printed rates; the `loop` and `step` runs 2.97 to 3.23,
the calibrations 2.49 to 3.13). The CI table converts its 368 CPU minutes of benches to 759 at 1.4 ns a CPU minute,
95 minutes on 8 cores, and its 54.5 minutes of sign-off to about 112. In the run of 7b305e8, the same benches but
for the `model` bench's 5.8 ns calibration (which then failed at fast), the table read 740 and about 107. A second
clean-clone run of the same code (1d1047f, which changes documents and pending reasons alone) gave the same figures
in 54.8 minutes, and its table read 775 CPU minutes at 1.4 and about 115 minutes, with the deck at 2.93 ns a CPU
minute: the `model` bench 47 to 48 and `loop` 75 to 76, so the conversion moves by about 5% from run to run.

The calibration in place stays over 10 ns in the `loop` and `step` benches. Its first period ends at 5.5 ns, so the
flipped row can be taken only at the register clock of the reference edge at 5.6 ns, which the RSS chain places up
to 9/16 of a cycle later (7.85 ns at N = 16); the fine units' control nodes then need 0.45 ns and the second period
half a reference cycle, which with 0.1 ns of margin ends the run at 10.65 ns. The benches now read from the
handed-over PRBS state which copy clocks the registers at that edge and end the run at that copy's clock, up to
1.75 ns earlier. The `model` bench's calibration grew instead, to 11.35 ns at a 1 ps step throughout, because it
measures the ring's phase steps over three register clocks (`doc/loop.md`).

The `.ci/run` of commit 48a3129, which adds the phase steps, the spur runs, the jitter estimate and the `phases`
bench, passed ("363 passed, 0 failed") in about 82 minutes, 79.5 of them the sign-off, with the deck at 2.21 ns a
CPU minute. For most of its time it shared the 8 cores with runs outside CI: one transistor `loop` run on one
thread for about its first 16 minutes, a `signoff sim` of two block benches for its first few minutes, and the
crossing runs on two cores from about 2 to 59 minutes in and again over its last 8 minutes. The table converts its 482 CPU minutes of benches to 744 at 1.4 ns a CPU minute,
93 minutes on 8 cores, and its sign-off to about 126 minutes, a figure that the shared cores inflate.

The `.ci/run` of commit ac6cf3c, with one job a run and the priorities set by length, passed ("420 passed, 0
failed", SIGNOFF OPEN) in about 57 minutes, 52.2 of them the sign-off, the faults' 179 s included. Its table
converts every run by one host factor, 2.08, from the `loop` and `step` runs' deck rates (2.91 ns a CPU minute,
the median), so the sign-off comes to about 108 minutes at 1.4. CPU minutes a run, at 1.4 in parentheses:

| Bench | tt | slow | fast | Budget at 1.4 |
|---|---|---|---|---|
| step | 42.4 (88.0) | 40.0 (83.0) | 45.5 (94.3) | 88 |
| loop | 37.5 (77.7) | 34.5 (71.7) | 39.7 (82.3) | 75 |
| model | 23.9 (49.7) | 22.6 (46.8) | 25.1 (52.1) | 40 |
| dco | 5.1 (10.5) | 4.9 (10.1) | 5.2 (10.8) | 8 |
| phases | | 7.4 (15.4) | | 15 |

Every run started within a few seconds of the first. The `step` runs ended at 39.9 to 45.2 minutes, the `loop`
runs at 41.1 to 46.2 and the `model` runs at 47.1 to 49.2; the short benches ran last, as their priority says,
and the `dco` runs ended at 48.3 to 48.9. The plain decks print no CPU time, so the table counts their wall
minutes, which here are mostly waiting (29 to 40 minutes for decks that take a few CPU minutes alone), and the
"all runs" total of 1691 at 1.4 overstates the benches for that reason.

So CI does not yet come under 100 minutes at the slower rate. The sign-off's wall time is set by the transistor
runs together, not by one chain: with every run started at once the eight cores are shared by nine long runs, and
the `step` run at fast, 94 at 1.4 against its 88, ends only a few minutes before the last `model` run. The `model`
bench is over its 40 by 7 to 12, mostly the calibration in place at a 1 ps step (5.2 to 5.8 CPU minutes here) and
the five local fits of the bandwidth in use; the `loop` bench is over its 75 at tt and fast. `ci_time` stays on
`signoff/pending` with these figures.

The `.ci/run` of commit 52b5fcd adds the `flow` bench and two faults, the layout fault on the flow and the circuit
fault on the model's lock time. It passed ("445 passed, 0 failed", SIGNOFF OPEN) in 72 minutes, 71.9 of them the
sign-off, with the deck at 2.63 ns a CPU minute. The runs ended 53.1 minutes in, about 100 at 1.4, and the faults
took 18.8 minutes more. The circuit fault sets that time: at fast the doubled legs leave every N within reach, so
the `model` bench locks and runs to its end on the patched copy, while at tt and slow it stops at the first run
without lock. The sign-off comes to about 135 minutes at 1.4. CPU minutes a run, at 1.4 in parentheses:

| Bench | tt | slow | fast | Budget at 1.4 |
|---|---|---|---|---|
| step | 45.4 (85.5) | 43.6 (82.0) | 49.1 (92.5) | 88 |
| loop | 39.4 (74.0) | 37.3 (70.2) | 41.9 (78.8) | 75 |
| model | 24.7 (46.5) | 23.4 (44.0) | 25.3 (47.7) | 40 |
| dco | 4.7 (8.9) | 4.5 (8.5) | 5.0 (9.4) | 8 |
| phases | | 7.5 (14.1) | | 15 |
| flow | 13.5 (25.4) | | | 20 |

The `flow` bench runs on one thread at the `model` bench's priority and ended 45.3 minutes in, inside the
transistor runs. A circuit fault that also stops the lock at fast, or a cheaper model row to aim it at, would take
most of the 18.8 minutes off.
