# Transistor loop drifts against the model at the slow corner

In the clean-clone CI run of commit 5638151 the `loop` bench at slow ran all 24 cycles but read `locked` 0. The
transistor error followed the model's for five cycles, then fell by about 0.2 ps a cycle to -3.8 ps with every
decision of one sign from cycle 6 on, and the drift of transistor less model over the last 20 cycles was -3.1 ps.

Two causes showed. The first was the 4 ps time step, whose in-place correction of 6.7 fine LSB carried an error of
the fitted LSB into a frequency offset (`doc/notes/loop-step-size.md`). At 2 ps the same run drifted by -1.77 ps.

The second is the detector's offset. The `bbpd` bench reads -0.89 ps at slow (commit 9010f72, `doc/bbpd.md`). In
the 2 ps runs the transistor decisions stayed late until the error reached -0.7 to -1.3 ps, while the model's
decisions flip at zero, so the transistor loop settles about 0.9 ps away from the model and the drift judgement
reads it as the offset the model lacks, as it is built to.

The model's detector now takes the offset measured on the transistor detector at the corner in the same run
(`doc/model.md`). In the `loop` bench at slow of commit 6682fdf the offset read -0.916 ps, the drift 0.28 ps and
`locked` 1, with 1.10 ps of TIE and a static phase error of -1.11 ps, most of it the offset itself. With the block
delays and the fine gain in place and both runs from one settled state (commit e225722,
`doc/notes/step-start-decisions.md`), the drift at slow was +0.03 ps.
