# Transistor loop rate and run length

The whole transistor loop (`spice/sear_analog.spice` with the logic under `d_cosim`, about 1,050 BSIM-CMG
devices) was measured before the run length was chosen. A 3 ns piece of the `loop` bench deck at tt, one thread,
ran at 2.8 simulated ns per CPU minute with a 2 ps maximum step and the default solver, 2.6 with a looser
`reltol` of 2e-3 (no gain), and 4.2 with a 4 ps maximum step and KLU. The device evaluation dominates, and a
static device costs as much as a switching one, so the code registers and the fine decode pay full price.

The bench uses KLU and a 4 ps maximum step. The step reads the DCO period 0.13% long against the DCO bench at
2 ps, which the calibration run on the whole deck absorbs. The full `loop` run at tt then took 1,341 CPU
seconds for 103 ns (4.6 ns per CPU minute) when run directly, and 1,540 (4.0 ns per CPU minute) inside the whole
`signoff run` of CI, so 24 reference cycles after the lead-in cost 22 to 26 CPU minutes, and the whole bench with
the DCO fit, the model and the calibration about 32. The CI run took 49 minutes on 8 cores. TIE and
static phase error come from the last 20 of the 24 cycles.

The maximum step is now 2 ps, because 4 ps moved the trajectory and lengthened the period in place
(`doc/notes/loop-step-size.md`).
