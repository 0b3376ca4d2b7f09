# Transistor loop drifts against the model at tt

With the detector's offset in the model, the `loop` bench at tt of commit 6682fdf read `locked` 0. The transistor
error stayed between -0.93 and +0.36 ps and the decisions changed sign five times, but the error less the model's
drifted by -1.06 ps over the 20 cycles.

Two causes showed. The first is the flip point. In the loop the transistor detector decides about 0.12 ps below the
offset that the `bbpd` bench measures: at tt -0.18 ps was decided late and -0.21 ps early, against -0.077 ps from
the bench (-1.03 and -1.04 ps against -0.916 ps at slow). The `bbpd` bench with the loop deck's tolerance, time
step or first RSS flop's clock kept its figure, and with the loop deck's reference drive it moved the other way, to
-0.048 ps. What in the core moves the flip point is not found, and the divider's own `fb` and `fb_b` are the
candidate left.

The second is the limit cycle. From cycle 3 the two runs decided differently and their integrators parted, and from
cycle 14 to 17 the model rose to +0.55 ps while the transistor error stayed between -0.5 and -0.2 ps.

The fix starts both runs from one settled state at the law matched in place, with the same integrator
(`doc/notes/step-start-decisions.md`), and gives the model the delays of `fb`, `rm_clk` and the code registers
measured in place (`doc/model.md`). In the `loop` bench at tt of commit e225722 the transistor error followed the
model's shape 0.2 ps below it, the decisions parted once, and the drift was -0.18 ps with `locked` 1. The flip
point below the bench's offset stays unexplained, and the lock judgement is unchanged.
