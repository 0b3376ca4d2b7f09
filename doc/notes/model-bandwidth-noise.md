# Bandwidth with the DCO noise present

**Failure.** With the ring's measured white period jitter in the model, `bandwidth_mhz` from tone runs at N = 14,
16 and 18 was withheld. Interpolated between tone transfer points, only one to three of six crossings bounded a
corner (clean-clone CI run of 06d6354). Read from the loop linearised at each tone run's error spread, three of six
stayed over 10% at every corner, 11.2 to 22.5% at slow and 10.3 to 15.5% at fast (clean-clone CI run of 6e5112c).

**Cause.** The final gains put the integral path's zero near 5 MHz, above the crossover, and the loop has three
cycles of latency, so the linearised loop peaks near 2 to 3 MHz (`doc/model.md`). The loop's own noise rings there,
and a run of a few modulation periods holds only a few independent samples of the ringing. One seed then measures
the loop of its own noise: at 4 MHz and 2 ps, N = 16, seeds 1 to 4 gave transfers of 0.55, 0.92, 0.40 and 0.60 over
nine periods, a spread that did not fall with the run's length (commit 91ae626). The ringing also makes most of the
error's spread, which sets the linearised detector's gain. More periods or seeds a tone would cost more than the
bench's 40 CPU minutes a corner.

**Fix.** `bandwidth_mhz` is the bandwidth in use, the loop linearised at the spread of 400 cycles with no tone, at
every N from 14 to 18, since the value is not monotonic in N. Each is uncertain by 7.6 to 10.5% (`model` bench,
clean-clone CI run of ac6cf3c).

**Open.** The bandwidth in use misses 2 to 5 MHz at tt and is withheld at fast, where N = 14 is uncertain by 10.5%
and four of the five N run above 5 MHz (README's results, `doc/model.md`). The fine LSB at fast or a loop-gain trim
must bring it under 5 MHz, and the row stands on `signoff/pending` until then.
