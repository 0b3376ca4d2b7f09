# Transistor loop start at the fast corner

At the fast corner the calibration run of the whole transistor deck stopped 34 ps after the start with a time step
too small, at an internal node of the ph5 buffer and later at `en_drive`. The deck started with `uic` from the set
flop states and every other node at 0 V, so the first picoseconds were a power-up of about 1,050 devices at once,
which trap integration did not get through at fast. An operating point with a 1 TΩ shunt on every node instead of
`uic` did not converge either.

The deck now starts in two runs. A 150 ps run from the same set states uses gear integration, which damps the
power-up, while `dco_en` holds the ring; ngspice's `wrnodev` writes its node voltages, and the core's nodes
(`xcore.*`) start the trap run as `.ic` values. The gear run costs about 2 CPU seconds, and the fast corner's
deck gets through its start (`scripts/core.tcl`). It now stops later, on the detector's evaluation at the first
reference edge (`doc/notes/loop-time-step.md`).
