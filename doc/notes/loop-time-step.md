# Transistor loop stops with "Timestep too small"

With the PVT bank, the static code flops and the register-driven logic in the core, the transistor loop deck
stopped with "Timestep too small" at every corner, 0.4 to 8 ns into the calibration run, at a 4 ps maximum step.
Solver options only moved the stop.

The cause is in the simulator. The BSIM-CMG model has no voltage limiting, and ngspice restarts a rejected step of
an OSDI device from the failed iterate, not from the accepted state, so a Newton step that diverges is never
recovered. The StrongARM alone at fast with an ideal clock and 4 ps steps accepts a solution with a precharge
PMOS's internal node at -4343 V and stops at the next evaluation. Four things in the deck made such steps likely,
and each is fixed (commits a0458d1 and eda2e36):

- The StrongARM's regeneration and precharge. `model/step_pacer.va` bounds the step to 1 ps from 20 ps ahead of
  each reference edge, rising and falling, to 400 ps past it. It bounds the step rather than placing breakpoints,
  which ngspice follows with steps a tenth as long, about five times slower.
- The stimulus nodes. A 200 ohm source into a bare gate is a 20 fs node that trap integration leaves ringing, so
  each input carries its wire's 10 fF and each cell-input stand-in 1 fF.
- The DCO's dummy cap units, whose source and drain on ground KLU found singular. They take their low control from
  a tie-low inverter (`spice/dco.spice`).
- The corners of the pulse and piecewise-linear references, breakpoints where Newton failed. The reference is
  `model/refclk.va` with 12 ps tanh edges and the step as a raised-cosine phase ramp, so it sets no breakpoint.
