# Loop trajectory against the maximum time step

`make step-size-check` runs the `loop` bench at tt with a 2 ps maximum step outside the paced windows, against
the 4 ps that CI uses at tt and slow. Both runs had the paced 1 ps windows and the same deck otherwise.

The 2 ps run's in-place calibration measured 250.0 ps against the model's 250.0 ps (a correction of +0.45 fine
LSB), where the 4 ps run measured 250.3 ps (-7.09 LSB), so the longer step lengthens the DCO period by about
0.12% and the calibration takes it out. Over the 24 compared cycles the transistor error of the two runs differs
by 0.02 ps on average and by at most 0.87 ps in one cycle (cycle 11, where the two runs took different decisions
and moved apart by one limit-cycle step). The point-by-point bound of 0.5 ps is therefore missed.

The 2 ps run's model replay stopped at its operating point, because the model's Verilog-A DCO was rebuilt with a
new port while the run was going; the transistor errors were read from both runs' waveforms with the same
crossings as the bench. The check is listed as unmet on `signoff/pending` until CI moves to the smaller step or a
bound on the trajectories' statistics replaces the point-by-point one.
