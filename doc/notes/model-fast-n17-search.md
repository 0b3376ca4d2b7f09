# N = 17 from reset at the fast corner

In the `model` bench at fast, N = 17 (4.25 GHz) does not lock from reset within 5 µs at either DCO start phase: in
the CI run both runs are still in acquisition at the end, while every other N locks within 3.4 to 3.7 µs there. In
an earlier run, whose law took the dither gain from the least-squares fit (1.9 fine LSB instead of 1.0), start
phase 0 ended in `cal_fail`. There the PVT search went from setting 4 to 6 and back to 4, so its first probe read
slower than N x 250 MHz, although the band law at fast puts that probe (band 8, mid 4, fine 16) near 5.4 GHz. From
setting 4 even band 15 stays above 4.25 GHz, so the band search ended at band 15, the mid search at mid 7, the
reach check failed and `cal_fail` was set.

The CI run shows the same search at N = 17 and 18: setting 4, then 6, 5 and back to 4, while N = 16 goes to 2 and
then 1. The model's DCO runs at 5.37 GHz during that first probe in both runs (rising edges of ph0 from 20 to
60 ns), which is 86 counts of `clk_cnt` in the 16-cycle window against targets of 64, 68 and 72. N = 16 reads
faster and N = 17 and 18 read slower, so the logic counted between 64 and 68, about 20 counts short, with
`clk_cnt` at 1.34 GHz.

The counter itself counts right: `tests/rtl/sear_counter_tb.sv` runs `sear_counter` alone in Icarus and reads 86
counts at 1.34 GHz and 160 at 2.5 GHz in 16 reference cycles. The shortfall is therefore in the model's path from
the XSPICE prescaler into `d_cosim`. Not fixed; the logic bench, whose envelope covers the fast corner, passes the
same search with its own count clock.
