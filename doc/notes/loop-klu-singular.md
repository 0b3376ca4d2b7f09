# KLU on the transistor loop with the PVT bank

With the PVT legs and the static code flops in the core, the transistor loop deck stopped with "Timestep too small"
after a few "singular matrix" warnings at the internal drain node of a capacitor-bank device
(`xcore.xdco.xbank6.n1#di`, and other bank and dummy units at slow and fast), 1 to 8 ns into the run. It did so with
the held start and with the first build's start from the flop states alone, with `gmin` lowered and with
`rshunt`, and with gear as well as trap. KLU cannot pivot around the near-singular internal node of a gate
capacitor whose source and drain sit on one line. The default sparse solver ran the same deck through, at the same
3.4 ns of simulated time per CPU minute as KLU (tt, calibration deck), so the deck now uses it for both runs.
