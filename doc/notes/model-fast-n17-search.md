# N = 17 from reset at the fast corner

In the `model` bench at fast, N = 17 (4.25 GHz) does not lock from reset within 5 µs at either DCO start phase: in
the CI run both runs are still in acquisition at the end, while every other N locks within 3.4 to 3.7 µs there. In
an earlier run, whose law took the dither gain from the least-squares fit (1.9 fine LSB instead of 1.0), start
phase 0 ended in `cal_fail`. There the PVT search went from setting 4 to 6 and back to 4, so its first probe read
slower than N x 250 MHz, although the band law at fast puts that probe (band 8, mid 4, fine 16) near 5.4 GHz. From
setting 4 even band 15 stays above 4.25 GHz, so the band search ended at band 15, the mid search at mid 7, the
reach check failed and `cal_fail` was set.

Not fixed. The count of the PVT search's first probe and the acquisition at N = 17 are the places to look: the
model's `clk_cnt` runs at about 1.34 GHz there, and the logic bench, whose envelope covers the fast corner,
passes the same search.
