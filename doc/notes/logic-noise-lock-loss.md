# Loss of lock under DCO noise

In the logic bench, lock fell under white period jitter while the loop still held the reference. With 70 fs rms,
R2_lock_hold lost lock two to five times in 500 us at N = 14 to 18, and S2_P2_drift twelve times in 2 ms. The
`model` bench measures more than that on the transistor ring, 99 fs at tt and 126 fs at slow.

The cause was the loss rule, which dropped lock on a single 64-cycle window with a balance beyond ±48. At the final
gears a decision moves the phase by about 0.08 ps, while 126 fs of period jitter walks it by 0.5 ps rms a
reference cycle at N = 16. The integrator carries the tracking in slow swings, so the decisions come in long runs
of one sign with the right count and a phase error of a few picoseconds. In the bench at 126 fs, 5% of windows are
beyond ±48, some with all 64 decisions of one sign.

A count error of two still drops lock at once. The balance now drops lock only when it is beyond ±48 at 12 block
ends in a row (240 cycles), twice the longest run of the noise in 60 ms at 126 fs. Lock now holds in every noisy
run of the bench up to 250 fs, and a stuck detector or a 0.25% DCO step drops it within 260 cycles (doc/logic.md,
Balance under noise).
