# Loop trajectory against the maximum time step

The `loop` bench at tt was run with a 2 ps maximum step outside the paced windows, against the 4 ps that CI then
used at tt and slow. Both runs had the paced 1 ps windows and the same deck otherwise.

The 2 ps run's in-place calibration measured 250.0 ps against the model's 250.0 ps (a correction of +0.45 fine
LSB), where the 4 ps run measured 250.3 ps (-7.09 LSB), so the longer step lengthens the DCO period by about
0.12% and the calibration takes it out. Over the 24 compared cycles the transistor error of the two runs differs
by 0.02 ps on average and by at most 0.87 ps in one cycle (cycle 11, where the two runs took different decisions
and moved apart by one limit-cycle step). The point-by-point bound of 0.5 ps was therefore missed.

CI then ran the `loop` and `step` benches at 2 ps at every corner. The calibration's correction is then a
fraction of an LSB, so an error in the fitted LSB no longer leaves a frequency offset of the same order
(`doc/notes/loop-slow-drift.md`).

The transistor runs cost their time points, so 2.5 ps was tried against 2 ps, both at tt on commit 26cb008 with
`SEAR_MAXSTEP`. Every figure moved by under a tenth of its limit, and the transistor runs took 7 and 11% less CPU
time (the two ran side by side under the same load):

| Figure at tt | 2 ps | 2.5 ps |
|---|---|---|
| `loop` `locked` | 1 | 1 |
| `loop` `tie_pp_ps` | 1.132 | 1.086 |
| `loop` `static_phase_error_ps` | 0.169 | 0.207 |
| `loop` `power_mw` | 1.301 | 1.300 |
| `loop` `calibration_correction_lsb` | -0.45 | +0.78 |
| `step` `step_error_pct` | 1.24 | 1.59 |
| `loop` and `step` `transistor_cpu_s` | 3187 and 3875 | 2969 and 3459 |

In the clean-clone CI run of a6ea2fe, with the code register's latches in the deck, the calibration in place
at 2.5 ps stopped on a time step too small in the `loop` and `step` benches at fast, 0.37 ns into the run as the
ring started (node `en_drive`), and at slow at its stop time (node `vflip_row4#branch`). The same decks at 2 ps
ran through. The margin to the integrator's step control is thin at 2.5 ps and moves with the deck, so CI stays at
2 ps.
