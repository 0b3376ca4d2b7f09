# Transistor loop drifts against the model at tt

With the detector's offset in the model, the `loop` bench at tt of commit 6682fdf read `locked` 0. The transistor
error stayed between -0.93 and +0.36 ps and the decisions changed sign five times, but the error less the
model's drifted by -1.06 ps over the 20 cycles (-0.14 ps in the CI run of 26b5dca, with a model without the
offset and another handover state).

Two causes showed.

The first is the flip point. In the loop, the transistor detector decides about 0.12 ps below the offset that the
`bbpd` bench measures. At tt the errors of -0.18 and -0.14 ps were decided late and -0.21 ps early, against
-0.077 ps from the bench. At slow -1.03 ps was decided late and -1.04 ps early, against -0.916 ps, and the fast
decisions put the flip point at most 0.1 ps below the bench's +0.167 ps. The model replayed from the same
handover with the offset at -0.19 ps drifts by -0.56 ps against the transistor run, and at -0.25 ps by -0.21 ps.
Three changes to the bench at tt left its figure at -0.077 ps: the loop deck's default reltol of 1e-3, 1 ps
steps with that reltol, and the first RSS flop's clock running at 4 GHz with its edges 58 ps from the reference
edge, either side, where the bench holds it high (as in the loop, that flop loads `clk_ref`). The loop deck's
reference drive into `ref_buf` (200 ohm, 10 fF and a two-stage kit buffer) moved it to -0.048 ps, the other
way. What in the core moves the flip point is not found yet. The candidate left is the divider's own `fb` and
`fb_b`, whose edges and skew come from the DCO's phase through the divider's flops.

The second is the limit cycle. At cycle 3 the transistor error rose by 0.54 ps and then by 0.21 ps, while the
model's had risen by 0.26 ps a cycle earlier and then fell by 0.35 ps, so the two runs soon decided differently
and their integrators parted. From cycle 14 to 17 the model rose to +0.55 ps while the transistor error stayed
between -0.5 and -0.2 ps.

Fix. Both runs now start from the same settled state: the law's t0 takes the period in place and its fine LSB the
gain in place, the model settles again at that law, and the transistor integrator is the model's, not the model's
corrected by a rounded count. The model also takes the delays of `fb`, `rm_clk` and the code registers measured in
place (`doc/model.md`). In the `loop` bench at tt of commit e225722 the transistor error followed the model's
shape 0.2 ps below it for 13 cycles, the decisions parted once, and the drift was -0.18 ps with `locked` 1. The flip
point below the bench's offset is not explained; the lock judgement is unchanged.
