# Transistor loop stops with "Timestep too small"

With the PVT bank, the static code flops and the register-driven logic in the core, the transistor loop deck stopped
with "Timestep too small" at every corner, 0.4 to 8 ns into the calibration run, with a 4 ps maximum step. Solver
options (gmin, rshunt, chgtol, trtol, itl4, xmu, gear, KLU, pivtol, minbreak, tighter tolerances) only moved the
stop or left it where it was.

The common cause is in the simulator. The BSIM-CMG model has no voltage limiting, and ngspice restarts a rejected
step of an OSDI device from the failed iterate, not from the accepted state as it does for its built-in devices. So
one Newton step that diverges is never recovered, however short the retried step. The StrongARM alone reproduces
it in half a second: with an ideal clock at the fast corner and 4 ps steps, the accepted solution of one step has
the internal node of a precharge PMOS at -4343 V, and the run stops at the next evaluation.

Three things in the deck made such steps likely, and each is fixed:

- The StrongARM's regeneration and precharge. `model/step_pacer.va` bounds the step to 1 ps from 20 ps ahead of
  each reference edge, rising and falling, to 400 ps past it, and leaves 4 ps elsewhere. With 100 or 200 ps the
  fast deck still stopped 130 to 350 ps after an edge, and with the rising edge alone 50 ps after the falling
  one. The pacer bounds the step rather than placing breakpoints, because ngspice restarts at a tenth of the
  spacing after every breakpoint and a source of breakpoints in the same windows ran about five times slower.
- The bench's stimulus nodes. The reference and enable sources drive the bench buffers through 200 ohm into a
  gate alone, a 20 fs time constant that trap integration leaves ringing at 4 ps steps; the run stopped at tt
  with Newton failing there. The deck now gives each the input wire's 10 fF, and each cell-input stand-in 1 fF
  on its output.
- The DCO's dummy cap units had source and drain on the ground node itself. KLU reported their internal drain
  nodes singular, and without the logic the deck stopped at 0.47 ns. The dummies now take their low control from
  a tie-low inverter (`spice/dco.spice`), as the bank units take theirs from the code lines.

A fourth cause showed in the step bench and with 2 ps steps. Runs stopped exactly on a corner of the reference
source: at fast on the falling edge of the pulse at 7.04 ns (2 ps without the 1 ps windows), at tt on a falling
edge of the step bench's piecewise-linear reference at 11.05 ns (2 ps), and at slow on its first delayed rising
edge at 13.08 ns (4 ps). A source corner is a breakpoint, after which ngspice drops to first order and restarts
with a tenth of a ps, and Newton failed there in a bench buffer or a logic output stand-in. The reference is now
`model/refclk.va`, the model's own source, with tanh edges of 12 ps and the step as a raised-cosine phase ramp
between two edges, so it sets no breakpoint. The same step deck at tt then ran through 16 ns, past both edges.
