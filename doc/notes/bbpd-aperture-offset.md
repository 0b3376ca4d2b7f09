# Detector aperture offset

The first cut with fb and fb_b straight on the StrongARM inputs decided "early" until fb came 8.1 ps after
the reference edge (tt, `bbpd` bench, bisection). The latch weighs its inputs over its integration window,
whose centre lies about 8 ps after the clock crosses half supply, so the loop would have locked with fb
8 ps late, which alone spends more than the 5 ps static phase error budget. An inverter on each input
(fb_b drives the positive side, fb the negative) now delays both inputs by about one gate delay, which
cancels most of the aperture delay and tracks it over corners because both are set by the same devices.

The delay was trimmed at tt by the inverter size and the input pair that loads it. With a 6-fin pair,
2-fin inverters left -0.83 ps and 3-fin inverters +0.49 ps. With 3-fin inverters, an 8-fin pair left
+0.31 ps and a 12-fin pair +0.20 ps, which is kept.
