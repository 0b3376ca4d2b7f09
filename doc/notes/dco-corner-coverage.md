# DCO range at the slow and fast corners

The `dco` bench (transistors, `wire_scale = 1`) covers 2.99 to 5.23 GHz at `tt`, which meets the plan's 3.0 to 5.2 GHz,
but only 2.17 to 3.70 GHz at `slow` and 3.88 to 7.19 GHz at `fast`. The specification's 3.5 to 4.5 GHz at every corner
fails at both: the top band at `slow` ends 0.8 GHz short of 4.5 GHz, and the bottom band at `fast` starts 0.38 GHz
above 3.5 GHz.

The cause is the corner spread of the unregulated ring. The plan sized the range for ±15%, but the same code runs at
0.71 times its typical frequency at `slow` (ss, 0.665 V, 125 °C) and at 1.30 to 1.38 times at `fast` (ff, 0.735 V,
-40 °C). A bare ring with the banks off spreads the same way with lvt, rvt or slvt devices and with channels of 20 to
72 nm, so no choice of ring device removes it. To cover both corners, the typical range would have to reach from
2.69 GHz (3.5 / 1.30) to 6.36 GHz (4.5 / 0.707), a ratio of 2.37 against the 1.75 built.

The band geometry rules that out within the present budgets. A fine LSB near 0.8 MHz and a mid step of at most 30 MHz
limit a band to about 6.5% of its frequency, and 16 such bands reach a ratio of about 2.0 at 35% overlap and about 2.27
at the specification's 20%. The overlap itself tracks over corners (37% at all three), so the range is the only row at
risk.

Three fixes reach the range, each outside this block alone: a fifth coarse bit (32 bands, a ratio of about 3.6 at 35%
overlap, eight more capacitors, a 24-bit code and a 5-step band search), a regulated DCO supply that holds the spread
near the plan's ±15%, or a wider band through a larger mid step and fine LSB, which moves the loop bandwidth and the mid
search budgets. The row stays unmet until one of them is chosen.
