# Bandwidth with the DCO noise present

**Failure.** `bandwidth_mhz` is withheld: with the ring's measured white period jitter in the model, some of the
six bandwidths (N = 14, 16, 18 at 2 and 4 ps of reference modulation) are not known within 10%.

**Cause.** The final gains put the integral path's zero near 5 MHz, above the crossover, and the loop has three
cycles of latency, so the linearised loop peaks by 10 to 15 dB near 2 MHz. The loop's own noise rings there, and
a test tone near it excites the ringing: at N = 14 tt a 2 ps tone at 2 MHz left 5.7 ps rms of error at the
detector, against 1.9 ps with no tone. Over three modulation periods a run then holds only a few independent
samples of that ringing, and both what the bench measures from it are uncertain:

- A tone's own transfer point is uncertain by 0.05 to 1.1 of transfer, and one seed measures the loop of its own
  noise: at 4 MHz and 2 ps, N = 16, seeds 1 to 4 gave 0.55, 0.92, 0.40 and 0.60 over nine periods, a spread that
  did not fall with the run's length (commit 91ae626).
- The error's spread sigma sets the linearised detector's gain sqrt(2/pi)/sigma, and at 2 ps the ringing, not the
  tone, makes most of it; its uncertainty carries into the bandwidth almost one to one (attempts 3 and 4).

**Attempts.**

1. -3 dB frequency interpolated between tone transfer points over three periods: most crossings lay next to a
   point uncertain by over half its gain, one to three of six bounded a corner (CI run of 06d6354).
2. One tone a bench run again over nine periods where that would bring its crossing within 10%: neither such
   crossing came within 10% (slow and fast, same run); nine periods at every tone would triple the bench's cost.
3. The loop linearised at the plain rms of the error in each tone run (`model` bench at tt, working tree just
   before commit 7b305e8): 24.7, 15.0 and 17.5% at N = 14 2 ps, N = 14 4 ps and N = 16 2 ps, the other three
   6.7 to 9.0%.
4. The same with the tone fitted apart from the rest (`::measure::tone_spread`), so that only the random part
   counts as uncertain (`model` bench at tt, commit 7b305e8, outside CI): 27.3, 11.5 and 19.3% at the same three,
   6.3 to 7.8% at the others. The tone is not what makes sigma uncertain. In the clean-clone CI run of 6e5112c
   three of the six stay over 10% at every corner: 11.2 to 22.5% at slow and 10.3 to 15.5% at fast.

**Open.** The bench prints the six values with their uncertainties, the bandwidth in use and the linearised
peaking, and `loop_bandwidth` stays on `signoff/pending` with them. Longer tone runs at 2 ps, or several seeds a
tone, are what would bound sigma; either costs more than the bench's 40 CPU minutes a corner.

**Resolution.** The row now reads the loop the product runs: `bandwidth_mhz` is the bandwidth in use, linearised
at the spread of 400 cycles with no tone, at every N from 14 to 18 (N = 14, 16 and 18 did not bound the others,
since the value is not monotonic in N). With no tone the spread is known to 12 to 15%, and the bandwidth to 7.6 to
10.5%. Three 2 ps tone points at N = 16 remain as a check of the linearisation and gate nothing. In the clean-clone
CI run of ac6cf3c the row prints 5.45 MHz at tt (N = 15, missed) and 4.17 MHz at slow (met), and is withheld at
fast, where N = 14 is uncertain by 10.5% and four of the five N run at 5.87 to 6.62 MHz. The miss is a design
matter, the fine LSB or the loop gain, and is listed on `signoff/pending`.
