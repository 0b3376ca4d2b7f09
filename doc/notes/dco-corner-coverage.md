# DCO range at the slow and fast corners

The ring of the first cut, without a PVT bank, covered 2.99 to 5.23 GHz at tt but only 2.17 to 3.70 GHz at slow and
3.88 to 7.19 GHz at fast (`dco` bench, transistors, `wire_scale` = 1, outside CI on commit fb93e67). The
specification's 3.5 to 4.5 GHz failed at both corners.

The cause is the corner spread of an unregulated ring. The same code runs at 0.71 times its typical frequency at
slow (ss, 0.665 V, 125 °C) and at 1.30 to 1.38 times at fast (ff, 0.735 V, -40 °C), and a bare ring spreads the
same way with lvt, rvt or slvt devices and channels of 20 to 72 nm (first cut, runs not recorded). Capacitor banks
alone would have to span 2.37:1 at typical, while 16 bands at 35% overlap reach about 2.0.

The fix is the PVT bank (`doc/dco.md`), three binary legs on every ring device that scale the drive over 2.42:1 in
eight settings while the node load stays the same, and the calibration picks the setting that puts N × 250 MHz near
the middle of the coarse range. The bench of commit b3b18e7, which added the bank, covered 1.89 to 7.69 GHz at tt,
1.40 to 5.59 GHz at slow and 2.39 to 10.15 GHz at fast, with N = 14, 16 and 18 between 44% and 60% of the chosen
coarse range.
