# Transistor loop drifts against the model at the slow corner

In the clean-clone CI run of commit 5638151 the `loop` bench at slow ran all 24 cycles but read `locked` 0. The
transistor error followed the model's for five cycles, then fell by about 0.2 ps a cycle to -3.8 ps, with the
detector's decisions at one sign from cycle 6 on, and the drift of transistor less model over the last 20 cycles
was -3.1 ps.

Two causes showed. The first was the time step. With 4 ps the in-place calibration moved the integrator by 6.7
fine LSB, and a small error of the fitted LSB over that move, with 0.2 LSB from a period window that cut the
reference edges' half-cycle pattern, stayed as a frequency offset. With 2 ps the correction is 0.3 LSB, and the
same run drifted by -1.77 ps and turned at cycle 22.

The second is the detector's offset. The `bbpd` bench measures -0.89 ps at slow (-0.06 ps at tt, +0.17 ps at fast).
In the 2 ps runs the decisions stayed late until the error reached -0.7 to -1.3 ps, while the model's decisions
flip at zero, and with the calibration over two reference cycles the drift was -2.8 ps. The transistor loop
therefore settles about 0.9 ps away from the model, and the drift judgement reads it as the offset the model lacks,
as it is built to.

The fix gives the model's detector the offset measured on the transistor detector at the corner in the same run
(`doc/model.md`). In the `loop` bench at slow of commit 6682fdf the offset read -0.916 ps, the model settled
around it, and the transistor error stayed within 0.54 ps of the model's over the 20 cycles. The
drift was 0.28 ps and `locked` read 1, with 1.10 ps of TIE and a static phase error of -1.11 ps, most of it the
offset itself.

With the delays and the fine gain in place as well and both runs from one settled state (commit e225722), the
drift at slow was +0.03 ps, with 1.62 ps of TIE and a static phase error of -1.08 ps.
