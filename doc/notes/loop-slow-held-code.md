# DCO at code 0 for the first 4 ns at slow

At the slow corner the transistor loop's calibration measured a mean period of 289.1 ps against the model's 250 ps,
a correction of 960 fine LSB, and the bench stopped on its bound. The output edges came 438 ps apart for the first
nine periods, which is the period of code 0 at the slowest PVT setting, and 250 ps after the first update.

The held start powers the core up from 0 V with only the flops set. The RSS mux's output NAND, whose inputs start
low, drives `rm_clk` up to 0.42 V in the first 20 ps, and its clock tree took the code flops through an edge
while the logic's code lines were still low, so every code bit was loaded as 0. At tt and fast the pulse stayed
below the flops' threshold.

The held run now also starts the NAND's inputs high, `rm_clk` and the code registers' clock branches low, and the
code lines at their bits (`scripts/core.tcl`). The slow calibration then measures a correction of -6.7 LSB, in
line with tt and fast.
