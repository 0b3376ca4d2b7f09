# PVT legs at 66 nm

The first PVT bank kept the ring devices at 66 nm, with drivers of 20 fins plus legs of 4, 8 and 16, a
cross-coupled pair of 8 plus 2, 4 and 8, and a source switch of each leg's size at 20 nm. At typical it covered
only 1.55 to 4.88 GHz, and its settings spanned 2.0:1 instead of 2.4:1 (`dco` bench at tt, before commit b3b18e7).
The slow corner runs at about 0.71 times typical, so 4.5 GHz there needs about 6.3 GHz from the strongest setting
at typical.

The cause is the legs' own load. A disabled leg still loads the ring nodes with its gate and drain. The coarse
range ratio fell from 1.75 to 1.57, which puts the node capacitance at coarse 0 about 30% above the ring without
legs, while the strongest drive grew by only about a quarter. A 66 nm ring gains little speed from more fins once
its own devices dominate the node, and the stacked switch left each leg about 70% of its fins' drive.

The ring devices are now 40 nm, with a fixed part of 16 fins, legs of 4, 8 and 16, the cross-coupled pair at half
of each, and switches at twice the leg's fins. With them the `dco` bench of commit b3b18e7 reached the range and
the 2.42:1 span given in `doc/notes/dco-corner-coverage.md`. The shorter channel raises the ring's flicker noise
and each device's threshold mismatch, which the `phases` bench and the model's noise figures cover.
