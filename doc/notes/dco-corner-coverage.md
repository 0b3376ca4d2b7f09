# DCO range at the slow and fast corners

The `dco` bench (transistors, `wire_scale = 1`, run by hand on the first cut, commit fb93e67) of the ring without a
PVT bank covered 2.99 to 5.23 GHz at `tt`, but only 2.17 to 3.70 GHz at `slow` and 3.88 to 7.19 GHz at `fast`. The
specification's 3.5 to 4.5 GHz at every corner failed at both: the top band at `slow` ended 0.8 GHz short of
4.5 GHz, and the bottom band at `fast` started 0.38 GHz above 3.5 GHz.

The cause is the corner spread of the unregulated ring. The same code runs at 0.71 times its typical frequency at
`slow` (ss, 0.665 V, 125 °C) and at 1.30 to 1.38 times at `fast` (ff, 0.735 V, -40 °C). A bare ring with the banks
off spreads the same way with lvt, rvt or slvt devices and with channels of 20 to 72 nm, so no choice of ring device
removes it. Capacitor banks alone would have to span 2.37:1 at typical, and 16 bands at 35% overlap reach about 2.0.
These spread figures came with the same first cut, and the bare-ring runs over device types and channel lengths are
not recorded.

The fix is the PVT bank (`doc/dco.md`), three binary legs on every ring device that scale the drive over 2.42:1 in
eight settings while the node load stays the same. The calibration picks the setting that puts N × 250 MHz near the
middle of the coarse range. The bench of commit b3b18e7, which added the bank, covered 1.89 to 7.69 GHz at `tt`,
1.40 to 5.59 GHz at `slow` and 2.39 to 10.15 GHz at `fast`, with N = 14, 16 and 18 between 44% and 60% of the
chosen setting's coarse range and 36.8% least band overlap. In the clean-clone CI run of 48a3129 it covers 1.85 to
7.43 GHz, 1.37 to 5.42 GHz and 2.33 to 9.80 GHz, with N = 14, 16 and 18 between 43% and 66% of their coarse range
and 36.8 to 36.9% overlap (`doc/dco.md`).
