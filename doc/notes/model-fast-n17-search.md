# N = 17 from reset at the fast corner

In the `model` bench at fast, N = 17 (4.25 GHz) did not lock from reset within 5 µs at either DCO start phase, and
in one run ended in `cal_fail`. Its PVT search went from setting 4 to 6, 5 and back to 4, as did N = 18's, while
N = 16 went to 2 and then 1. The model's DCO ran at 5.37 GHz during that first probe, 86 counts of `clk_cnt` in the
16-cycle window against targets of 64, 68 and 72, so the logic counted between 64 and 68. The counter itself
counts right (`tests/rtl/sear_counter_tb.sv`, 86 counts at 1.34 GHz), and its per-cycle counts in the model were
5 and 6 as they should be.

The cause was the model deck's start. Twelve boot pulses on `clk_ref` carried the register writes, and the
sequencer, restarted by the NDIV write on the sixth, took the other six as reference cycles of its first probe,
before the DCO ran. From reset the deck now gives exactly the six pulses the writes need, and N = 17 at fast locks
at 3.50 µs at PVT setting 2 (model run, fast law of the CI run). The lock times of the earlier runs were short by
up to six of those fake cycles.
