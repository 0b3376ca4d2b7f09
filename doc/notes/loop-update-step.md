# Time step at the code updates

To cut the transistor runs' cost, the 1 ps steps that the deck takes from 20 ps ahead of each reference edge to
400 ps past it were shortened to 120 ps past both edges, which still covers the StrongARM's regeneration (under
50 ps at every corner) and its precharge. The `loop` run at tt then took 11.6% fewer time points (55,757
against 63,057) and its figures hardly moved (TIE 1.05 against 1.00 ps, static phase error 0.22 against
0.18 ps), but the `step` bench read 32.8% against 26.4%. Those runs (`signoff sim`, one bench at tt) had the
benches of commit 5807048 with only the window changed. At fast a `step` run with the short windows, which
also took its code by the short search and ran the faster model, read 44% against 19.8%.

The cause is the step size at the code updates. Copy 0 of the RSS chain follows the rising reference edge by the
first flop's sampling margin (at least 59 ps at tt, `rss_sample_margin_ps`) and a flop delay, and the copies
are one DCO period (250 ps) apart, so the updates at copy 0 and some of those at copy 1 fall inside the long
window, and the fine units' control nodes settle over a few hundred ps after each. With 2 ps steps through
those transients the transistor loop slewed about 0.3 ps a cycle faster than the model after the 20 ps step,
against about 0.23 ps with the long window, and the difference built to 6.6 ps by cycle 22 at tt. The
calibration holds the code, so it cannot take this out.

Both windows stay at 400 ps. With 120 ps past the falling edge alone, where no update falls, a `step` run at tt
took 5.7% fewer time points and read 12.1% against 16.3% for the same start with both windows at 400 ps, more
than a tenth of the limit apart, so that change was not kept either.

The slew difference between transistors and model after the step is not the same at every start. From the
handover of the CI run of 5807048 the transistor loop slewed about 0.23 ps a cycle faster than the model
(26.4%); from the handover that the short code search gives at tt it slewed with the model, and the largest
difference, 3.3 ps, came after the crossing (16.3%). That dependence comes from the decisions before the step,
not from the time step (`doc/notes/step-start-decisions.md`).
