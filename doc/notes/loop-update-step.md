# Time step at the code updates

To cut the transistor runs' cost, the 1 ps steps that the deck takes from 20 ps ahead of each reference edge to
400 ps past it were shortened to 120 ps past both edges, which still covers the StrongARM's regeneration (under
50 ps at every corner) and its precharge. The whole run then took 11.6% fewer time points (55,757 against
63,057 in the `loop` bench at tt). The `loop` figures at tt hardly moved (TIE 1.05 against 1.00 ps, static phase
error 0.22 against 0.18 ps), but the `step` bench at tt read 32.8% against 26.4%.

The cause is the step size at the code updates. Copy 0 of the RSS chain follows the rising reference edge by the
first flop's sampling margin (at least 59 ps at tt, `rss_sample_margin_ps`) and a flop delay, and the copies are
one DCO period (250 ps) apart, so the updates at copy 0 and some of those at copy 1 fall inside the long window,
and the fine units' control nodes settle over a few hundred ps after that. With 2 ps steps through those transients the transistor loop slewed 0.3 ps a cycle faster than the
model after the 20 ps step, against about 0.23 ps with the long window, and the difference built to 6.6 ps by
cycle 22. The calibration holds the code, so it cannot take this out.

The window past the rising edge stays at 400 ps. Past the falling edge, where no update falls, it is 120 ps.
The step error's dependence on the step at the updates also bears on the slew difference between transistors
and model after the step, which has the same signature: a nearly constant excess a cycle while the loop slews.
