# Loss of lock under DCO noise

In the logic bench (case R2_lock_hold) lock fell once or more within 500 us at N = 16 and 18 with 70 fs rms of
white period jitter, about -95 dBc/Hz at 1 MHz from 4 GHz. Runs of 1 ms at N = 16 with four seeds lost lock 2 to
10 times at 70 fs and never at 35 fs. Each reference cycle the jitter walks the phase by about 0.28 ps, three times
the 0.08 ps that the proportional step of 1/8 LSB corrects, so the integrator carries the tracking in slow swings
with long runs of equal decisions, and the 64-cycle balance passes the loss limit of 48. The loss limit, or the
final gears, must be set from the DCO noise that the `model` bench measures.
