# Step response set by the decisions before the step

In the clean-clone CI run of commit a759f44 the `step` bench read 6.6% at tt, 26.0% at slow and 38.7% at fast,
and earlier runs of the same bench moved between 4% and 33% with small changes to the start. After the step the
transistor loop slewed faster than the model by a nearly constant slope.

The fine array is not the cause. Its single-unit steps around the operating code, measured in the `dco` deck at
fast (setting 1, band 5, mid 4, fine 28 to 35), are 49.6 to 51.5 fs against a fitted LSB of 50.3 fs, and
43.2 to 44.2 fs at tt (setting 3, band 6, mid 3) against 43.8 fs. The in-place gain agrees too: a fit of each
run's phase change per cycle on the code of the cycle before gives 0.65 and 0.63 ps a cycle per LSB at tt for
transistors and model, 0.75 and 0.79 at fast, and 0.64 and 0.59 at slow.

The cause is the decisions in the two cycles before the step. The error there is a few tenths of a ps, so each
decision goes either way in either run, and every one that differs leaves the integrators 1/8 LSB apart (8
counts) for the whole response, which is a slope of about 0.1 ps a cycle between the trajectories. At the
step's edge the transistor integrator, less its calibration correction, stood 0, 16 and 32 counts above the
model's at tt, slow and fast, in the order of the three figures.

Both runs now hold the logic at the handed-over state through the two cycles before the step and release it
so that the decision at the step's edge is the first one taken (model parameter `release`). From there the
decisions of the two runs are the same until the error comes back near zero.

With the hold the `step` bench read 5.9%, 9.6% and 13.1% at tt, slow and fast (commit e0447bd, one bench a
corner). Most of what is left builds up during the hold. The held code is the integrator's whole LSB with a
fixed dither bit, and the calibration's correction of a fraction of an LSB moves the transistor's held code by
a whole one or none, so in the hold the two runs differ by up to about 0.7 LSB (0.43 ps a cycle at slow and
fast). Giving the correction to the model's period instead of the transistor's integrator would start both runs
from the same code.

That is now done: the law's t0 takes the period in place, its fine LSB the gain in place, the model settles again
at that law, and both runs start from its state with the same integrator. The `step` bench read 1.1%, 0.8% and
1.3% at tt, slow and fast (clean-clone CI run of 06d6354), the two trajectories within 0.15 ps of each other
at slow through the whole response.
