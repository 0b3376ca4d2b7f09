# Step response set by the decisions before the step

In the clean-clone CI run of commit a759f44 the `step` bench read 6.6% at tt, 26.0% at slow and 38.7% at fast, and
earlier runs moved between 4% and 33% with small changes to the start. After the step the transistor loop slewed
away from the model at a nearly constant slope.

The fine array is not the cause. Its single-unit steps around the operating code in the `dco` deck are 49.6 to 51.5
fs at fast against a fitted LSB of 50.3 fs, and 43.2 to 44.2 fs at tt against 43.8 fs, and the gain fitted from
each run's phase change per cycle agrees between transistors and model (0.65 and 0.63 ps a cycle per LSB at tt).

The cause is the decisions in the two cycles before the step. The error there is a few tenths of a ps, so each
decision goes either way in either run, and every one that differs leaves the integrators 1/8 LSB apart for the
whole response, a slope of about 0.1 ps a cycle between the trajectories. At the step's edge the transistor
integrator, less its calibration correction, stood 0, 16 and 32 counts above the model's at tt, slow and fast.

Both runs now hold the logic at the handed-over state until the decision at the step's edge is the first one taken
(model parameter `release`), which gave 5.9, 9.6 and 13.1% (commit e0447bd, one bench a corner). The rest came from
the calibration, which moved the transistor's held code by a whole LSB or none. Now the law's t0 takes the period
in place and its fine LSB the gain in place, the model settles again at that law, and both runs start from its
state with the same integrator. The `step` bench then read 1.1, 0.8 and 1.3% (clean-clone CI run of 06d6354), and
README's model-agreement row holds the current figures.
