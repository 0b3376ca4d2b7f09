# Transistor loop stops on the detector's evaluation

With the PVT bank, the static code flops and the register-driven logic in the core, the transistor loop deck stops
with "Timestep too small" at every corner, 0.4 to 8 ns into the calibration run, so the `loop` bench prints no
`locked`, TIE, static phase error or power. Under KLU the stop comes after "singular matrix" warnings at the
internal drain node of a gate-capacitor device (`xcore.xdco.xbank6.n1#di` and other bank and dummy units); with
the default sparse solver it comes with the cause unrecorded, and the step has collapsed to 1.25e-12 of the
maximum step, so Newton fails at every step size rather than a breakpoint clash.

At the fast corner the stop is reproducible at 1.02511 ns, on the first reference edge, and moves by a third of
any shift of that edge. The same deck runs 3 ns without a stop at fast with the StrongARM removed from `bbpd`, and
6 ns at tt and slow with the whole detector removed. It still stops with the detector's SR latch, its output
flop or the StrongARM's bridging device removed, with the logic replaced by tied inputs, with the stand-in loads
removed, with the divider's controls tied as in the first build, and with the held start or the first build's
start from the flop states. Lower `gmin`, `rshunt`
from 1e9 to 1e12, `chgtol`, `trtol`, `itl4`, trap damping (`xmu`), backward Euler, `minbreak`, tighter `reltol`,
`abstol` and `vntol`, and maximum steps of 2 to 5 ps all stop too. Gear with `reltol` = 1e-4 ran past 2.9 ns at
fast but at 0.8 ns of simulated time per CPU minute, a quarter of the 3.4 the run needs.

The step is what matters. With a maximum step of 1 or 1.5 ps the fast deck runs 3 ns without a stop, and with 2 ps
it stops at 1.026 ns, so Newton does not converge on the StrongARM's regeneration from the predictor of a longer
step. The detector bench runs the same StrongARM cleanly with 1 ps steps. A 1.5 ps step for the whole run costs
1.3 ns of simulated time per CPU minute at fast, about 80 CPU minutes for the 24 cycles, which does not fit CI. Time
points every 1 ps for 60 ps around each reference edge, from a paced source, carried the fast deck past its first
reference edge at 4 ps elsewhere, but the tt deck then stopped at 1.44 ns, away from any reference edge, with the
StrongARM latched and its tail, dp and dn nodes all at 0 V behind devices that are on with no drain-source
voltage. The capacitor-bank devices that KLU named sit with no drain-source voltage too.

Not fixed. The next step is to pace the steps around every event of the detector (both reference edges and the
feedback edges, which the model predicts), or to find which state of the StrongARM the device model cannot
converge from. The loop rows stay on `signoff/pending` until then.
