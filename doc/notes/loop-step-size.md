# Loop trajectory against the maximum time step

The `loop` bench at tt was run with a 2 ps maximum step outside the paced windows, against the 4 ps that CI then
used at tt and slow. Both runs had the paced 1 ps windows and the same deck otherwise.

The 2 ps run's in-place calibration measured 250.0 ps against the model's 250.0 ps (a correction of +0.45 fine
LSB), where the 4 ps run measured 250.3 ps (-7.09 LSB), so the longer step lengthens the DCO period by about
0.12% and the calibration takes it out. Over the 24 compared cycles the transistor error of the two runs differs
by 0.02 ps on average and by at most 0.87 ps in one cycle (cycle 11, where the two runs took different decisions
and moved apart by one limit-cycle step). The point-by-point bound of 0.5 ps was therefore missed.

CI now runs the `loop` and `step` benches at 2 ps at every corner. The calibration's correction is then a
fraction of an LSB, so an error in the fitted LSB no longer leaves a frequency offset of the same order
(`doc/notes/loop-slow-drift.md`).
