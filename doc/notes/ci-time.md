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

## Result

Clean-clone runs of the same benches, on the same 8 cores, show how much the host's speed moves the CPU
minutes. The spec items of a `.ci/run` of commit a759f44 took 89.5 minutes (the CI run of commit 08b9f7d, which
adds only the lower priorities, took 100.3 minutes in all), and the `.ci/run` of commit 80d60fe, whose step
bench holds its runs until the step and whose model bench measures the bandwidth's uncertainty, took 45.9
minutes in all. The transistor deck ran at 1.8 ns a CPU minute in the first and at 3.4 to 3.8 in the second.
The `.ci/run` of commit 06d6354, which adds the detector's offset run and the core in place to every loop bench,
took 48 minutes in all, with the transistor deck at 3.4 to 4.0 ns a CPU minute; that of 235bfcb, which adds only
the doubled-wire generator and its tests, gave the same figures in 50 minutes with 356 minutes of benches and `step`
at 43 to 48. CPU minutes a corner, where the
block benches that print no CPU time count their wall minutes:

| Bench | a759f44 tt / slow / fast | 80d60fe tt / slow / fast | 06d6354 tt / slow / fast | Budget |
|---|---|---|---|---|
| dco | 8.3 / 7.6 / 8.6 | 4.3 / 3.9 / 4.5 | 4.1 / 3.7 / 4.2 | 10 |
| model | 27.7 / 25.8 / 29.6 | 16.4 / 15.1 / 17.6 | 20.0 / 19.4 / 21.1 | 30 |
| loop | 54.7 / 51.4 / 56.5 | 28.8 / 27.0 / 29.8 | 31.0 / 29.0 / 32.2 | 60 |
| step | 79.3 / 75.5 / 82.6 | 41.2 / 39.1 / 42.4 | 42.3 / 40.0 / 44.1 | 65 |
| all benches | 593 | 312 | 333 | |

On the slower host the `step` bench is over its budget at every corner and sets CI's time: its transistor run
at fast simulated 133.3 ns in 73.7 CPU minutes, after 8.9 CPU minutes of DCO sweeps, settling and calibration.
At Kp 1 and Ki 1/8 LSB the response needs 32 compared cycles (128 ns), so the step fits 65 CPU minutes there
only at about 2.4 ns a CPU minute. Shorter 1 ps windows were turned down because they moved the `step` figure
by more than a tenth of its limit, but that figure then moved with the decisions taken before the step
(`doc/notes/step-start-decisions.md`). With the runs held until the step the 120 ps windows move the tt
figures by under a tenth of their limits (table above), but they take only about a tenth off the transistor
runs, which does not bring the step under 65 on the slower host. `ci_time` stays on `signoff/pending` until
the budgets hold on the slower host too.
