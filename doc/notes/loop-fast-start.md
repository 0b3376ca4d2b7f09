# Transistor loop start at the fast corner

At the fast corner the calibration run of the whole transistor deck stops 34 ps after the start with a time step
too small at an internal node of the ph5 buffer (`xcore.xbuf5.n1`). The deck starts with `uic` from the set flop
states and every other node at 0 V, so the first picoseconds are a power-up of about 1,050 devices at once,
which the run does not get through at fast. An operating point with a 1 TΩ shunt on every node instead of `uic`
did not converge either (singular internal nodes of the capacitor banks). Not fixed yet. The likely cures are a
supply ramp under the set states, or more set nodes (the ring and buffer nodes in the held state).
The loop rows at fast stay on the pending list.
