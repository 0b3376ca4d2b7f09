# N = 17 from reset at the fast corner

In the `model` bench at fast, N = 17 (4.25 GHz) from reset ends in `cal_fail` at DCO start phase 0 and is still in
acquisition after 5 µs at phase 0.5; every other N locks within 3.4 to 3.7 µs there. In the failing run the PVT
search goes from setting 4 to 6 and back to 4: its first probe read slower than N x 250 MHz, although the band law
at fast puts that probe (band 8, mid 4, fine 16) near 5.4 GHz. From setting 4 even band 15 stays above 4.25 GHz,
so the band search ends at band 15, the mid search at mid 7, the reach check fails and `cal_fail` is set.

Not fixed. The count of that first probe is the place to look: the model's `clk_cnt` runs at about 1.34 GHz there,
and the logic bench, whose envelope covers the fast corner, passes the same search.
