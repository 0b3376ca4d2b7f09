# Bandwidth with the DCO noise present

With the ring's measured white period jitter in the model (99 fs at N = 16 tt), `bandwidth_mhz` is withheld,
first because the closed-loop bandwidth at 2 and 4 ps of reference modulation differed by more than 10% at some
N of every corner, and now because the -3 dB frequency of one run is not known within 10%. Four things were
found.

The first was in the measurement. The DCO's own random walk reaches the output through 1 - H, and over the three
modulation periods of a transfer point its component at the modulation frequency was 0.5 to 1.1 ps at 1 to 3.5
MHz, against 1.4 to 3 ps of response to 2 ps of modulation. It read as transfer: in model runs at N = 16 tt
(97 fs, pvt 4, coarse 10, mid 2) the points jumped by a factor of two and the 8 MHz point stood above the 5 MHz
one. The run's own wander is known exactly (the held `trrandom` values times the jitter), so the transfer is now
(O - X) / (R - X), with O, R and X the output's, the reference's and the wander's components at the modulation
frequency (`::measure::transfer_estimate` with the known error). In those runs the 2 and 4 ps bandwidths moved from 3.45 and 2.06 MHz to
4.08 and 3.49 MHz.

The second is the loop. A bang-bang detector's gain is set by the spread of the phase error it sees. The DCO
noise alone gives 1.7 ps rms at the detector at N = 16 tt (0.4 ps without it), and 2 and 4 ps of modulation near
the bandwidth add about 1 and 2 ps rms, so the larger modulation lowers the gain. The loop sees R - X, so with
one seed the effective test amplitude at each frequency also differs from run to run. A modulation small enough
to leave the detector's error alone (well under 1 ps) is below what the remaining loop noise allows in three
periods: with six periods instead of three, single points still moved by up to half their value. The two
amplitudes therefore differ by nature, and the bench no longer holds them to 10% of each other. It takes the
one of the six bandwidths with the least margin to 2 and 5 MHz.

The third is the peak near 2 MHz (transfer 1.5 to 3.3 at every N and corner). With the detector linearised as
sqrt(2/pi)/sigma and sigma = 1.8 ps, the 1/8 LSB proportional path crosses over near 1.3 MHz, below the integral
zero of the 1/64 LSB path at fref/(16 pi) = 5 MHz, so the integral path sets a crossover near 2.6 MHz with three
cycles of latency and little phase margin. That estimate gives about 9 dB of peaking at N = 16 tt and transfers of
1.2, 2.7, 0.9, 0.4 and 0.2 at 1 to 8 MHz with 2 ps of test error, close to the bench's 1.15, 2.98, 1.28, 0.16 and
0.18. The loop's gain with the noise present is lower than the 3.2 MHz budget assumed, because the budget took the
proportional path as dominant.

The fourth is the noise of the points themselves. Each point now carries a standard uncertainty from the run's
residual, and the crossing one propagated from the two points around it (`doc/model.md`). Over three modulation
periods the points at 3 to 5.5 MHz are uncertain by 0.12 to 1.3 at 2 ps and 0.04 to 0.35 at 4 ps, so most crossings
lie next to a point uncertain by over half its gain and are not bounded at all (`model` bench at tt, slow and fast,
commit 4ad6a07). The residual holds the loop's response to the wander beside the tone as well, so it errs high over
three periods: model runs of `::model::transfer_point` at 4 MHz and 2 ps, N = 16 on the default law with 100 fs,
gave gains of 0.45, 0.78, 0.65, 0.72, 0.14 and 0.49 over seeds 1 to 6 (0.23 rms about their mean) with
uncertainties of 0.25 to 0.73 (commit 91ae626). Over nine periods seeds 1 to 4 gave 0.55, 0.92, 0.40 and 0.60 (0.22
rms) with uncertainties of 0.08 to 0.16, so the spread from seed to seed did not fall with the length of the run.
The noise sets the loop's own gain through the detector, and one run measures the loop of its own seed. Nine
periods at every tone would cost three times the bandwidth runs' CPU, which the bench's 30 minutes do not allow, so
one tone of the bench runs again over nine periods where that brings a crossing within 10%.
