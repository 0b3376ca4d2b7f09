# Behavioural loop model

The model is an ngspice deck of the whole SEAR loop in which only the logic is the real design. The DCO and the
reference are Verilog-A modules compiled by OpenVAF, the divider, prescaler, RSS chain, RSS mux, code register
and detector are XSPICE digital models, and `sear_ctrl` itself runs in Icarus under `d_cosim`. It settles the
loop from a preset near lock in a few CPU seconds, so it carries the long runs (settling, bandwidth, spur) and
hands the transistor run its start state. `scripts/model.tcl` writes and runs the deck from a parameter dict,
and `scripts/measure.tcl` turns the waveform into figures.

## DCO

`model/dco.va` has the ports of `spice/dco.spice`. Each code line is read as a bit with a smooth threshold at
vdd/2, and the fine units are decoded as the array does it, unit (r, c) on when `row[r] | (row[r-1] & col[c])`.
The period is linear in the bank codes, because the ring's delay is proportional to its load capacitance, and the
PVT setting scales it, because the legs change the ring's drive and not its load:

    T = s[pvt] * (t0 + tc*coarse + tm*mid + tf*fine + td*dither)

t0, tc, tm, tf and td are instance parameters fitted at one setting (`::dco::fit` returns them under these names),
and s0 to s7 are the period scales of the eight settings against that setting (`::dco::pvt_scale`), all measured
on the transistor DCO at the corner by the bench that runs the model. The phase in cycles is `phi0 + fnom*t + idt(1/T - fnom)`. Carrying the
large part as `fnom*t` keeps the integrated residue to a few cycles, so the integrator's tolerances never act on
thousands of cycles. With `fnom` = N x fref the residue is the DCO phase against the ideal clock. `dco_en` low
stops the phase. Phase k is `vdd/2 (1 + tanh(a sin(2 pi (phi - k/8))))`, with `a` set for a 10 to 90% edge of
`trise` (10 ps). The module uses no `cross`, `timer`, `transition`, `idtmod` or `absdelay`.

`adc_bridge` reports a crossing at the first time point past it, so a bridge edge can be up to a whole step late.
The DCO therefore bounds its steps so that a time point lands `step_past` (20 fs) after every rising edge of the
phases in `guard`, which it computes from its own phase, and the steps are `step_max` (25 ps) elsewhere. Only the
divider's clock phase is guarded, because the detector compares its edges with the reference to a fraction of a
femtosecond. The RSS chain's clock is seen up to one step late, which moves an update instant by up to 25 ps
and the DCO's phase by under a femtosecond per fine LSB of code change. A step that would end short of a
guarded edge is split into two halves instead, because after a short step ngspice lets the next one grow only
by doubling: with a time point 2 ps ahead of every guarded edge, as the DCO first had, every edge cost about six
time points, and a 60-cycle run at N = 16 took 105,882 Newton iterations against 45,808 now.

The DCO also writes its phase residue `idt(1/T - fnom)` on the `phase` node. Phase edges are read from it
(`::model::phase_edges`), since the phase is a straight line between time points while the code is steady, so
an edge's time is exact to a small fraction of a femtosecond without a time point next to it. A crossing of
the phase waveforms would need one on each side of the edge.
`model/refclk.va` does the same for the reference, a 250 MHz clock with a finite edge (`trise` 20 ps) and an
optional sinusoidal phase modulation of peak edge displacement `pm_amp` at `pm_freq`.

## DCO noise

The ring's random noise is measured on the transistor DCO, with its buffers and loads, by the bench that runs
the model, at the code where N = 16 settled (`scripts/dco_noise.tcl`). Two runs give it, and the impulse
sensitivity function (ISF) method of phase-noise analysis combines them.

The sensitivity comes from one transient. The ring runs unkicked from 1 ns after `dco_en` to 1.75 ns, and a
clock fitted by least squares to the ph0 - ph4 crossings there is the reference. Twenty current pulses of
0.5 fC (1 ps ramps around a 1 ps top) then go into ph0 at phases spread over the cycle, 1.5 periods apart, and
each pulse's shift of the edges is read from the crossings between one period after it and the next pulse.
Kicks of 1 fC follow the kicks at phases 0 and 0.5, at the same phase. Their shift per charge must be that of
the smaller kick within 5% of the largest, which shows that the response is linear. The result is the gain
g(x) in seconds per coulomb at phase x, with x = 0 at a rising crossing of ph0 - ph4.

The sources come from `.noise` at 16 bias points evenly spread over the last period before the first kick.
Each point holds the eight ring nodes at their waveform values with voltage sources, and the output is the
current noise into the held ph0, read through a current-controlled voltage source. The buffers are left out,
because they only load held nodes. The run uses the default sparse solver, as KLU breaks `.noise`, and looser
DC tolerances, which reach these points directly where the defaults need source stepping. ngspice lists each
device's flicker term, so the white density W(x) is the total less the flicker terms at 10 MHz, and each
device's flicker density P(x) is read at 100 kHz with its slope to 1 MHz.

With all eight ring nodes alike (ph4 at x + 1/2 gives the noise of ph0 at x to four digits), the white noise
walks the edge time by

    sigma_T^2 = 8 * T/2 * mean over x of ( g(x)^2 W(x) )

each period T. A device's flicker P(x) f1/f adds a slow frequency error of 8 mean(g sqrt(P))^2 f1/f to the
rate of edge time error, whose white part is 2 sigma_T^2 / T. The flicker of different devices is taken as
independent, so the rising and falling edges, pulled by different devices, do not cancel. The flicker corner is
the offset where the two parts are equal, and L(f) = f0^2 S(f) / (2 f^2) with S the rate's one-sided density.

| Figure | Meaning |
|---|---|
| `dco_period_jitter_fs` | sigma_T, white period jitter per DCO cycle at N = 16 |
| `dco_pn_1mhz_dbc` | L(1 MHz) at 4 GHz, white and flicker |
| `dco_flicker_corner_khz` | offset where flicker FM equals white FM |
| `dco_kick_nonlinearity_pct` | largest difference of shift per charge between the 1 fC and 0.5 fC kicks |
| `dco_noise_cpu_min` | CPU of the two runs |

In the model the white period jitter enters through the DCO's `wander` input. A `trrandom` source holds a unit
Gaussian value for one nominal period 1/(N fref), and the DCO's frequency drops by `jitter` x that value / T^2,
so each period's edge moves by `jitter` times the value and the edge time walks at random. The seed
is fixed by `.option seed` (1 in the bench). ngspice takes the first seed option of a deck, so the model writes
its own ahead of the corner header. With `jitter` 0 the input is tied low and the run is the noiseless one.
tests/model.test runs the DCO alone for 8000 periods with 100 fs: the variance of the edge time error over 1, 4
and 16 periods is k x (100 fs)^2 within 5%, and without jitter it stays under 3 fs.

## Random jitter

`rj_ps` is an estimate of the output's random jitter from 1 to 125 MHz at N = 16, made from simulated
sensitivities and device noise. ngspice's devices are silent in a transient, so it is never the jitter of a
noiseless run. `::jitter::estimate` (`scripts/jitter.tcl`) writes the loop's complex transfer H
(`::measure::linear_response`, linearised at the spread of the run with no tone) at 100 points a decade from
10 kHz to fref/2, and `scripts/jitter.py` (NumPy) integrates each source's output density, taking each grid
interval as a power law:

| Source | Output edge-time density, one-sided | Value |
|---|---|---|
| DCO | S(f) / (2 pi f)^2 x \|1 - H\|^2, S the rate density of `::dco_noise::combine` | measured at the corner |
| detector | 2 sigma^2 (pi/2 - 1) / fref x \|H\|^2 | sigma the spread in use |
| reference | 2 L / (2 pi fref)^2 x \|H\|^2 | -150 dBc/Hz, stated |
| divider | 2 sigma_div^2 / fref x \|H\|^2 | 50 fs rms a `fb` edge, stated |

The detector's decisions are its gain sqrt(2/pi)/sigma times the error plus a quantisation error of variance
1 - 2/pi, which referred back through that gain is sigma^2 (pi/2 - 1) at its input. The reference's own noise is
the user's, and the budget takes a white floor of -150 dBc/Hz at 250 MHz, what a crystal oscillator at that
frequency states far from the carrier. The divider's figure is stated, not measured, and adds about 15 fs. The
bench prints `rj_ps` and each source's part (`rj_dco_ps`, `rj_detector_ps`, `rj_reference_ps`,
`rj_divider_ps`), and writes the phase noise by source for `scripts/plot_jitter.tcl`, with the free-running ring
beside it. Because the loop peaks near 2 to 3 MHz, most of the DCO's part lies there: the bench prints the share
of the DCO's in-loop variance between 2 and 5 MHz (`rj_dco_peak_share_pct`), 77% at tt. tests/jitter.test checks
a white and a 1/f^2 source against their analytic integrals within 2%, the transfer's limits, and refuses a
missing, garbled or short input.

## Digital blocks

`model/digital.cir` holds the XSPICE subcircuits. Every model sets its delays, because the code-model defaults
of 1 ns would otherwise apply. Flops use `clk_delay` plus 1 ps of rise or fall delay.

| Subcircuit | Function | Delay parameters |
|---|---|---|
| `sear_divider clk c0 restart fb fb_b` | N = 4P + S as a `d_state` table written per N (`divider.state`); `restart` sampled on `c0` holds the count in state 0, and fb rises again N clk edges after the `c0` edge that reads it low | `t_div` clk to fb, `t_cq` |
| `sear_prescale clk clk_cnt` | clk divided by 4 | `t_pre` |
| `sear_rss_chain ref ph_s c0 .. c9` | `c0` = reference retimed on ph_s, then nine flops | `t_cq` |
| `sear_rss_mux c0 .. c8 sel0 .. sel7 rm_clk` | `p_k = c_k & !c_(k+1) & sel_k`, OR of the eight | `t_mux` |
| `sear_code_reg rm_clk d0 .. d25 q0 .. q25` | 26 flops in code_reg bit order, `ic_k` the starting code | `t_reg` |
| `sear_bbpd ref fb early_q` | fb sampled on the rising reference edge, `early_q` registered on the falling edge, decisions balanced at fb less reference equal to `offset` | `t_decide`, `t_early`, `offset` |

The deck drives the 26 code lines of the DCO through one `dac_bridge` with a `t_code` (10 ps) ramp and adds
the bridge's 1 ps to the reference, so the model's reference is the buffered reference at the detector.

## Detector offset

The transistor detector does not decide at zero error. Its decisions balance where fb less the reference at its
ports equals the offset that the `bbpd` bench prints (`offset_ps`), and the loop settles there. The model's
detector takes the same figure as `bbpd_offset`, with the same sign. Two `d_buffer` stages ahead of the sampling
flop delay the reference by the positive part of the offset and fb by the negative part, each on top of a 1 ps
base delay, because a digital delay must not be zero. For example, the -0.89 ps measured at slow delays fb by
1.89 ps and the reference by 1 ps, so the model decides "late" until fb leads the reference by 0.89 ps.

The offset is a pure shift of the lock point. Runs from the same start state with offsets of 0, -0.89, -1, -2,
-4 and +1 ps settled to mean errors of -0.03, -0.87, -1.00, -1.99, -3.95 and +1.02 ps over cycles 100 to 400
(default law, commit 6682fdf), which is the threshold within the spread of the limit cycle, so there is no
dead zone. Started at the same error against their threshold, runs with -1.5, -0.89 and +1.5 ps repeat the
zero-offset run's trajectory shifted by the offset within 0.7 fs over 150 cycles. tests/model.test uses this:
offsets of -1.2 and +0.7 ps must move the mean error of cycles 50 to 149 by themselves within a tenth of a
proportional step (`::model::proportional_step`, N x Kp x tf, 0.1 ps at the default law and final gear).

The model's detector has no `fb_b` input, and it needs none. The transistor latch compares `fb` with `fb_b`,
and the skew between them (`fb_skew_ps`, 3.7 to 5.7 ps, `fb_b` later) shifts its decision point. The `bbpd`
bench drives the detector through two flops that make `fb` and `fb_b` as the divider does, so the offset it
measures already holds the skew's effect, and the model takes the two together as one offset. The skew is
printed beside the offset so that a change of the divider's flops shows in the loop benches too.

In the whole transistor loop the detector flips about 0.12 ps below the bench's figure at tt and slow, judged
from its decisions against the measured error, and the cause is still open (`doc/notes/loop-tt-drift.md`).

## Phase steps

A real ring does not only change its period when the code changes. Whatever couples into its nodes at an event
moves its phase once, and since nothing restores a ring's phase the step stays. A step that comes at the same
point of every reference cycle is a reference spur, and RSS exists to move the update steps from cycle to cycle.
The model therefore takes the steps that the `model` bench measures on the transistor core (`doc/loop.md`, "The
core in place"), each positive when it makes the later edges come later:

| Parameter | Event | How the model applies it |
|---|---|---|
| `step_rise` | reference rising edge, with the divider's rising edge | a pulse of 10 ps at each rising edge of `ref_d` |
| `step_fall` | reference falling edge, with the divider's falling edge | a pulse at each falling edge of `ref_d` |
| `step_clock` | code registers clocked | a pulse at each rising edge of `rm_clk`, so it moves with the RSS copy |
| `step_unit` | one fine unit switched on (off is the opposite) | a phase term `step_unit * (fine - fine0)` in the DCO |
| `step_dither` | the dither unit switched on (off is the opposite) | a phase term `step_dither * (dither - dither0)` |

The pulses are one volt high and 10 ps wide, built from the digital edge and its delayed inverse, and `kick` sums
them weighted by step over width. The DCO integrates `kick / T` into its phase, so each pulse moves the later
edges by its step, and tests/model.test checks it with the logic held: steps of 1, -0.3 and 0.5 ps at the rising
edge, the falling edge and the register clock move the later edges by those amounts within 2%, in that order each
cycle. The code steps are terms of the phase itself, counted from the code at the start (`fine0`, `dither0`), so a
code change moves the phase by its units times the step at the moment the code line crosses, whichever copy
clocked it.

The code steps are the largest. A row of eight units switched on in place steps the phase by about -92 fs at tt,
which is what an instant switch would give if it came 66 ps later than the row line's crossing: the units' control
nodes settle through their transmission gates, and the model switches the period at the crossing. The reference
and register-clock steps are a few fs, within their uncertainties (`step_*_fs` of the `model` bench, in the
Results below). With the paced time step of the `loop` and `step` benches each change of step moved the
phase by about 0.2 ps, a hundred times more, which is why the `model` bench measures at a 1 ps step throughout.
Those two benches take no steps into their model, because their run of the core does not measure them.

## Reference spur

At every N the bench runs 254 reference cycles with RSS on and 254 with it off, after 60 cycles of settling, from
the code where that N settled, with the phase steps above and no random noise. The window is two periods of the
PRBS, so its lines at 250 MHz ± k × 250/127 MHz fall on bins. `::measure::spur_line` takes the spectrum of the
output phase (a straight line removed, a bin every fref/254) and compares the 250 MHz bin with the mean of the 16
bins beside it, eight on either side. The bin counts as a line only where it stands at least 10 dB above that
floor. Otherwise the spur is given as the floor plus 10 dB, the largest line that could hide there, so a raised
floor raises the figure instead of hiding a line. `spur_dbc` is the worst of N = 14 to 18 with RSS on, and the
bench says so when it is a bound.

`rss_gain_db`, RSS off less RSS on, is a difference of two lines, so it is printed only where both runs hold one
at every N, and withheld with the reason otherwise. `rss_gain_n*_db` gives the N where both count. What eight
copies can do to a line is worked out in `doc/rss.md` ("What RSS does to a line"), and `tests/model_spur.test`
holds the model to it with a 0.25 ps step at every register clock and at the reference edge.

The measured steps at the reference edges and the register clock are a few fs, within their uncertainties. With
RSS off the periodic limit cycle keeps the floor low at some N, and only N = 14 at fast holds a line over it. With
RSS on the moving update instant spreads the proportional path's period changes over every bin, so the floor
rises and no line stands above it at any N or corner. The spur is then a bound, and RSS has no line to reduce.
The 65 nm design measured -52.2 dBc with RSS off and -57.3 dBc with it on (*A Varactor-Based
All-Digital Multi-Phase PLL with Random-Sampling Spur Suppression Techniques*, abstract and section 4), a line
tied to its update. `doc/plots/spur_rss.png` shows the two spectra at N = 16 tt.

On a real supply the ring's frequency moves with its supply voltage, and a ripple at 250 MHz makes a line that no
phase step of the ideal supply shows. The `dco` bench prints the ring's supply sensitivity at the N = 16 code and
the ripple that would bring the spur to -35 dBc (`doc/dco.md`).

## Starting

The logic starts through its register port. `::model::preset_text` writes a start file that the co-simulation
wrapper turns into register writes (`doc/logic.md`), and twelve `clk_ref` boot pulses in the first 780 ps release
the reset and carry the writes before the first reference edge at `t_first` (1 ns). One `upd_clk` pulse then
fills the output bank.

A run from reset (`start reset`) writes only NDIV and RSS on, and leaves MIDSTEP at its reset value unless the run
names one, and the sequencer takes the loop from
`dco_en` through the PVT, band and mid searches, the divider restart and acquisition into tracking. The DCO
starts held and runs from the logic's `dco_en` at the phase `dco_phase`. These runs give the lock time and the
code at which each N settles.

A settled start (`start state`) writes CODE and STATE as well, so the loop continues in tracking at the final
gear from a given code, integrator, sigma-delta and PRBS. `::model::preset_codes` picks the band and mid code
that put N x fref nearest the middle of the fine range at the given setting, unless the caller gives them. The
code register starts at that code, the detector flops at `early`, and the RSS chain at zero, and
`::model::alignment` sets the DCO's initial phase and the divider's state so that the first fb edge comes
`phase_error` after the first reference edge. The ph_s phase is chosen, unless given, so that the first RSS flop
samples the reference half a DCO period away from its edge.

## Running it

`::model::run PARAMS` writes the run folder (`.spiceinit`, deck, divider table, preset file), runs ngspice once
on one thread, fails if the run stopped short of its stop time or the logic reported an error, and returns the
resolved parameters with `wave`, `state`, `log`, `alignment` and `cpu_s` added. A run replaces the files of
an earlier run in the same folder, so runs whose results are still needed get folders of their own. `::model::build` rebuilds the
OSDI models and the Icarus image under build/model when a source is newer.

| Parameter | Default | Meaning |
|---|---|---|
| `t0 tc tm tf td` | 161.2, 10, 1.8, 0.05, 0.05 ps | DCO period fit (T = 250 ps at band 8, mid 4, fine 32, a fine LSB of 0.8 MHz) |
| `scales` | eight ones | period scale of each PVT setting against the setting of the fit |
| `start`, `dco_phase` | state, 0 | settled start or start from reset, and the DCO's phase at `dco_en` from reset |
| `midstep` | auto | MIDSTEP written to the logic: 8 tm/tf from a settled state, the reset value from reset, unless given |
| `n`, `fref` | 16, 250 MHz | divide ratio and reference |
| `t_div t_cq t_mux t_reg t_decide t_early t_pre t_logic` | 60, 20, 30, 25, 40, 30, 30, 50 ps | block delays; the benches give `t_div`, `t_mux` and `t_reg` from the core in place (below) |
| `bbpd_offset` | 0 | fb less reference error at the detector at which its decisions balance (s) |
| `ph_div`, `ph_rss` | 0, auto | DCO phases of the divider and the RSS chain; the benches run 0 and 3 |
| `rss_en` | 1 | RSS on |
| `pvt coarse mid integ sd prbs kp_shift ki_shift early` | 4, auto, auto, auto, 0, 1, 3, 6, 0 | logic and register start state |
| `phase_error` | 3 ps | fb minus reference at the first edge |
| `release` | 780 ps | time at which preset falls; until then the logic is written back to the start state at every reference edge, so the loop stays open |
| `cycles` | 200 | reference cycles after the first edge |
| `pm_amp`, `pm_freq` | 0, 1 MHz | reference phase modulation |
| `header`, `osdi_extra`, `vdd` | none, none, 0.7 V | corner header to include, extra OSDI files, supply |
| `jitter`, `seed` | 0, 1 | white period jitter per DCO period (s) and the seed of its source |

The wave file (`wrdata`, one time column) holds `v(ref) v(phase) v(fb_a) v(wander)`. `::model::edges` returns the
reference edges as the detector sees them, the rising edges of ph0 (the output) from the phase, and the fb edges as
the ph_div edges, also from the phase, that clocked the divider plus `t_div`. `::model::settled_state RESULT K` gives the state at reference edge
K: the logic's integrator, sigma-delta, PRBS and codes after the edge from `sear_state.txt`, the decision that
edge registers (early when the fb error is below `bbpd_offset`), the fb error, and the DCO phase as the fraction of a ph0 period since its last rising edge.
`::model::write_state` and `::model::write_edges` write these as text, and `::model::restart_params` turns a
state back into run parameters. `::model::matched_law LAW STATE PERIOD UNIT` matches a law to the DCO in place: the
fine LSB becomes the measured unit step and t0 moves so that the code the state holds runs at the measured period.

## Measurements

| Procedure | Result |
|---|---|
| `::measure::crossings FILE COLUMN THRESHOLD DIRECTION` | crossing times, linearly interpolated, `rise`, `fall` or `both` |
| `::measure::phase_edges TIMES PHASES OFFSET` | times at which a sampled phase in cycles passes OFFSET plus a whole number, linearly interpolated; a falling phase or a step over a whole cycle is refused |
| `::measure::frequency EDGES` | mean frequency of edges of one direction |
| `::measure::tie EDGES N FREF START CYCLES` | peak-to-peak TIE against an ideal clock at exactly N x fref with a least-squares phase, over CYCLES reference cycles from START |
| `::measure::static_phase_error FB REF START STOP` | mean of fb minus the nearest reference edge over the reference edges in the window |
| `::measure::spur_dbc EDGES N FREF START STOP` | reference spur from the phase deviation sampled once a DCO cycle, 20 log10(amplitude/2) at fref |
| `::measure::transfer_estimate OUT REF N FREF FM START STOP ?KNOWN?` | ratio of output to reference edge displacement at FM, with the oscillator's own time error KNOWN taken out where given (H = (O - X) / (R - X) of the components at FM), and its standard uncertainty from the run's residual (below) |
| `::measure::least_margin VALUES LOW HIGH` | the value nearest either end of the range |
| `::measure::spread ERRORS` | rms about the mean, with its standard uncertainty sigma sqrt((1 + 2 sum rho_k^2) / 2M), the autocorrelations rho_k summed from lag 1 to 20 or to the first negative one |
| `::measure::tone_spread ERRORS TIMES FM` | the same for errors that carry a test tone at FM: a least-squares sinusoid and the rms s of what is left give sigma = sqrt(A^2/2 + s^2), uncertain through A and s, each with the correlations of the residual |
| `::measure::linear_transfer SIGMA G KP KI LATENCY FREF F` | \|H\| of the bang-bang loop linearised at an error of spread SIGMA (below) |
| `::measure::linear_bandwidth SPREADS G KP KI LATENCY FREF` | its highest -3 dB crossing and its peaking, SPREADS one value or (frequency, sigma) points interpolated in log f |
| `::measure::linear_estimate SPREADS U G U_G KP KI LATENCY FREF` | the same with the bandwidth's standard uncertainty from those of the spreads and of G |
| `::measure::lock_judgement COUNTS N ERRORS MODEL_ERRORS DECISIONS` | 1 when every cycle holds N DCO edges, the error stays within 15 ps, the decisions change sign twice or more, and the least-squares drift of the error less the model's over the last 20 cycles is under 1 ps; with each criterion's figure and the reasons it failed |

A missing, empty or garbled file, a row without the column, or time running backwards is an error. A TIE,
spur or transfer window whose edges are not one a cycle of the expected clock, or whose edge count does not
match its span, is refused, so a clock at the wrong frequency or with missing edges never reads as a small TIE.
The tests are in tests/measure.test.

## Closed-loop bandwidth

A bang-bang detector has no gain of its own: its decisions are ±1 whatever the error's size, so the loop's
bandwidth depends on the spread of the error it sees. For an error of Gaussian spread sigma the detector's mean
decision grows as sqrt(2/pi)/sigma per second of error near zero, and the loop linearised about it is

    L(z) = Kbb g (Kp + Ki / (1 - z^-1)) z^-3 / (1 - z^-1),   H = L / (1 + L),   z = exp(j 2 pi f / fref)

with Kbb = sqrt(2/pi)/sigma, g = N tf the time that one fine LSB held for a reference cycle moves `fb`, tf the
fine gain fitted on transistors at that N and corner (`fine_fit`, codes 16, 32 and 48 around where the sequencer
settled), the final gains Kp = 1/8 and Ki = 1/64 LSB, and three reference cycles from a decision to the `fb` error
it moves (`::model::linear_loop`). `bandwidth_mhz` is the highest frequency where |H| falls through 1/sqrt(2), found
by a scan of 100 points a decade from 10 kHz to fref/2 and bisection, and `peaking_db` the largest |H|.

sigma is measured in the model at every N from 14 to 18, started in lock at the code where the sequencer settled
from reset, with the ring's white period jitter in the DCO and no test tone: 400 cycles after 100 of settling
(`::model::bandwidth_in_use`). This is the loop the product runs, and the random-jitter estimate is formed with the
same loop. The bandwidth's standard uncertainty comes from the measured quantities alone: the spread's, which
`::measure::spread` takes from the run's own correlation over the window, and the fine gain's, half the difference
of its one-sided slopes, 16 to 32 and 32 to 48 (`::dco::fine_gain_uncertainty`). They enter by central differences
of the bandwidth, 1% either side, added in quadrature. `bandwidth_mhz` is the one of the five values with the least
margin to 2 and 5 MHz, printed only when each is known within 10%; otherwise the bench prints a line naming those
that are not. The values are not monotonic in N, because the spread of the limit cycle is not.

Three tone runs at N = 16 check the linearisation. The reference carries a 2 ps sinusoidal phase modulation at
2, 3 or 4 MHz, one tone a run; a run settles for 100 reference cycles and is read over the next three modulation
periods. Each gives its own transfer point, H = (O - X) / (R - X) with the DCO's wander X taken out and the
standard uncertainty from the run's residual, and the spread at its frequency, with the tone's part fitted as a
sinusoid over whole periods and taken out (`::measure::tone_spread`). The bench prints each point beside the
linearised |H| at that spread. The points gate nothing. A tone is a test condition the specification does not
state, it widens the error the detector sees and so lowers its gain, and over three periods with the ring's noise
present a point is uncertain by 0.05 to 1.1 of transfer, as one seed measures the loop of its own noise.

| Figure | Meaning |
|---|---|
| `spread_n*_ps`, `spread_uncertainty_n*_pct` | spread at the detector with no tone, and its standard uncertainty |
| `bandwidth_in_use_n*_mhz`, `bandwidth_in_use_n*_uncertainty_pct` | the loop linearised at that spread, and its uncertainty |
| `peaking_in_use_n*_db` | largest \|H\| of that linearised loop |
| `bandwidth_mhz`, `peaking_db` | the one of the five with the least margin to 2 and 5 MHz; the largest peaking |
| `tone_n16_*mhz_transfer`, `_transfer_uncertainty`, `_linear`, `_spread_ps` | a tone point, its uncertainty, the linearised \|H\| and the spread there |
| `fine_gain_uncertainty_n*_pct` | the fine gain's uncertainty as a share of tf |

## Temperature drift

The drift case asks whether lock holds while the die's temperature moves from one end of -40 to 125 °C to the
other after calibration. At the corner's process and supply the bench fits the DCO law at -40 and at 125 °C as it
fits the corner's own, from the setting sweep and the law over the coarse range at the corner's setting for
N = 16, with the corner header's `.temp` changed and windows sized from the slow corner's ranges. The corner's own
law stands for its own end. These sweeps start once the first run from reset has locked and run beside the
model runs. Each run calibrates from reset on one end's law, with MIDSTEP
and BANDSTEP at their reset values, holds lock for 1250 cycles, and then moves every code's period linearly to the
other end's law over a million reference cycles (33 °C in 800 µs, about a ninth of the integrator's slew at the
final gear) and holds it for 2500 more. The ring carries the white period jitter measured at the corner. Runs
cover N = 14 to 18, warming from -40 °C and cooling from 125 °C, with fixed seeds.

A million cycles of the deck would take days, so these runs go to the event-driven loop of the logic bench
(`benches/logic/logic_bench.cpp` with `--temperature`), which runs the same RTL around the law in Verilator at
about 7 µs of CPU a reference cycle. Its detector has no offset and its blocks no delay, which move the loop by
a few ps and not the reach. The bench prints each run's lock losses after the first lock, the temperature change
at the first one, and its band handovers, and `drift_lock_losses`, the sum over the ten runs, is the row's figure.

| Figure | Meaning |
|---|---|
| `drift_n*_warming_losses`, `drift_n*_cooling_losses` | lock losses of the run |
| `drift_n*_*_first_loss_degc` | temperature change at the first loss, printed only where there is one |
| `drift_n*_*_band_steps` | changes of the band over the run, the searches after a loss included |
| `drift_lock_losses` | losses of all ten runs |
| `drift_reach_degc` | least temperature change at a first loss, 165 where no run lost lock |
| `drift_worst_error_ps` | largest phase error at the detector while `lock` was high |
| `drift_cpu_min` | CPU of the Verilator build and the runs |

The `model` bench of `signoff sim` at each corner on commit ca634f0 read the table below, and the same runs on the
RTL of commit 907019d, which restarts the PVT search after such a loss, read the same losses and reaches. Every
loss came at an end of the coarse range of the setting chosen at calibration (`doc/logic.md`, Tracking).

| Figure | tt | slow | fast |
|---|---|---|---|
| laws fitted at -40 and 125 °C, setting | 2 and 4 | 4 and 6 | 1 and 3 |
| runs that held lock over the whole range, warming / cooling | 5 / 0 | 3 / 1 | 5 / 2 |
| `drift_reach_degc` | 117.3 (N = 17, cooling) | 115.3 (N = 16, cooling) | 132.3 (N = 14, cooling) |
| `drift_lock_losses` | 5 | 6 | 3 |
| `drift_worst_error_ps` | 20.9 | 38.6 | 40.5 |
| white period jitter in the runs | 96 fs | 119 fs | 74 fs |
| `dco_cpu_min` of the bench, the two laws' sweeps included | 14.0 | 9.6 | 13.3 |
| `drift_cpu_min` | 0.97 | 0.90 | 0.99 |

## Results

Figures of the `model` bench from the `.ci/run` on a clean clone of commit ac6cf3c, model with the DCO law fitted
at each corner and the detector's offset, block delays and the ring's phase steps measured there, RSS on unless
named. The runs from reset and the spur runs are noiseless; the bandwidth runs carry the white period jitter
measured on the transistor ring at the same corner in the same run, seed 1. Lock times run from reset to the first
rise of `lock`, over N = 14 to 18 and two DCO start phases. The bandwidths in use are those of the loop linearised
at the spread of 400 cycles with no tone, at the code where the sequencer settled, each followed by its standard
uncertainty. Steps are followed by their standard uncertainties.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock time, worst | 3.63 µs | 3.77 µs | 3.56 µs |
| DCO period jitter sigma_T, N = 16 | 100.0 fs | 126.5 fs | 80.0 fs |
| DCO phase noise at 1 MHz, 4 GHz | -90.7 dBc/Hz | -89.2 dBc/Hz | -91.9 dBc/Hz |
| DCO flicker corner | 336 kHz | 178 kHz | 575 kHz |
| fine LSB N = 14 / 15 / 16 / 17 / 18, MHz | 0.61 / 0.62 / 0.70 / 0.70 / 0.79 | 0.55 / 0.57 / 0.65 / 0.67 / 0.75 | 0.74 / 0.71 / 0.81 / 0.78 / 0.88 |
| spread with no tone N = 14 / 15 / 16 / 17 / 18, ps | 1.84 / 1.47 / 1.98 / 2.26 / 2.07 | 3.07 / 2.68 / 2.49 / 2.40 / 2.28 | 2.35 / 1.31 / 1.37 / 1.48 / 1.47 |
| bandwidth in use N = 14, MHz | 4.90, 8.9% | 3.36, 9.5% | 4.73, 10.5% |
| bandwidth in use N = 15, MHz | 5.45, 8.2% | 3.59, 9.4% | 6.54, 8.6% |
| bandwidth in use N = 16, MHz | 4.68, 9.1% | 3.89, 8.6% | 6.62, 9.0% |
| bandwidth in use N = 17, MHz | 4.15, 9.5% | 3.91, 8.1% | 5.87, 9.4% |
| bandwidth in use N = 18, MHz | 4.55, 8.8% | 4.17, 7.6% | 6.15, 8.9% |
| `bandwidth_mhz` | 5.45 MHz (N = 15), missed | 4.17 MHz (N = 18), met | withheld, N = 14 uncertain by 10.5% |
| linearised peaking in use, largest | 9.8 dB | 11.1 dB | 9.1 dB |
| tone at N = 16, 2 / 3 / 4 MHz: transfer against linearised \|H\| | 2.73 / 2.90, 1.00 / 0.80, 0.73 / 0.52 | 3.36 / 2.97, 0.74 / 0.90, 0.34 / 0.45 | 1.35 / 1.39, 0.39 / 1.18, 0.73 / 0.76 |
| phase step, reference rising edge | -1.8 ± 8.8 fs | -3.2 ± 7.0 fs | -1.7 ± 10.8 fs |
| phase step, reference falling edge | -1.7 ± 2.4 fs | -3.1 ± 1.9 fs | +2.0 ± 3.0 fs |
| phase step, register clock | +1.9 ± 3.1 fs | -1.1 ± 2.5 fs | +1.3 ± 3.3 fs |
| phase step, one fine unit on | -11.8 ± 0.6 fs | -12.3 ± 0.5 fs | -11.3 ± 0.7 fs |
| phase step, dither on | -14.5 ± 4.2 fs | +4.0 ± 4.6 fs | -34.5 ± 5.9 fs |
| `spur_dbc`, worst N, RSS on | -68.0 dBc (N = 17), bound | -68.2 dBc (N = 15), bound | -69.8 dBc (N = 18), bound |
| 250 MHz bin and floor, N = 16, RSS on | -94.9, -88.4 dBc | -90.2, -93.2 dBc | -88.8, -92.9 dBc |
| 250 MHz bin and floor, N = 16, RSS off | -96.1, -101.5 dBc | -92.0, -93.7 dBc | -110.6, -104.2 dBc |
| `rss_gain_db` | withheld, no line | withheld, no line | withheld, no line |
| `rj_ps`, N = 16 | 1.98 ps | 2.78 ps | 1.30 ps |
| of which DCO / detector / reference / divider | 1.91 / 0.49 / 0.10 / 0.02 ps | 2.72 / 0.58 / 0.10 / 0.02 ps | 1.24 / 0.37 / 0.12 / 0.02 ps |
| DCO variance between 2 and 5 MHz | 77.1% | 74.6% | 64.1% |
| calibration in place (11.35 ns of the core) | 5.7 CPU min | 5.2 CPU min | 5.8 CPU min |
| bench CPU | 20.6 min | 19.5 min | 21.4 min |

No 250 MHz bin stands 10 dB above the bins beside it with RSS on at any N or corner, so every `spur_dbc` is the
floor plus 10 dB, and `rss_gain_db` is withheld. With RSS off only N = 14 at fast holds a line. The bandwidth in
use misses 5 MHz at tt (N = 15) and at fast at four of the five N, where the fine LSB is 15% larger than at tt and
the detector sees 1.3 to 1.5 ps of error. Each value is known within 10% but N = 14 at fast, 10.5%. The tone points lie
within two of their standard uncertainties of the linearised loop, the furthest at 3 MHz at fast, 0.39 ± 0.47
against 1.18. The
dither's step moves from corner to corner by more than its uncertainty, and it is one toggle in the run, so it is
the least certain of the code steps.

## Block delays from the core

Every bench that runs the model first runs the whole transistor core with one code held (`doc/loop.md`, "The core
in place"), and every model run of the bench takes what it measures:

| Model parameter | Taken as | tt | slow | fast |
|---|---|---|---|---|
| `t_div` (divider on ph0) | `fb` after the output `clk_out0` (`fb_after_output_ps`) | 40.4 | 42.8 | 38.6 |
| `ph_rss`, `t_mux` | RSS chain on ph3; `rm_clk` after the ideal ph3 (`rm_clk_delay_ps`) less the chain flop's 20 ps | 56.4 | 75.2 | 43.8 |
| `t_reg` | a row line at the DCO after `rm_clk` (`code_reg_delay_ps`) | 67.0 | 94.4 | 49.1 |
| `tf` (`loop`, `step`) | the fine gain in place (`fine_unit_in_place_fs`), fs | 43.7 | 40.8 | 50.4 |
| `bbpd_offset` | the `bbpd` bench's bisection (`bbpd_offset_ps`) | -0.077 | -0.916 | +0.167 |

Delays in ps, `loop` bench, clean-clone CI run of commit 6e5112c (those of 06d6354 within 0.1 ps); the gain in place is within 0.3% of the local
law's LSB at every corner (`fine_gain_in_place_ratio`). The `model` bench holds another code, where its first run from reset settled at
N = 16, and read `rm_clk` 5 to 8 ps later when it held the law's code for N = 16; what moves it was not measured. The core's divider runs on ph1
through a lighter buffer than the output's, so its `fb` comes 9 ps after the ideal ph1 at tt; the model clocks its
divider on ph0 and puts the whole delay from the output in `t_div`, which gives the same `fb` against the output
edges. The divider's duty at each N is the model's table (half the count high), not a measured figure. Nothing
in the loop reads it: the detector samples on the rising `fb` edge alone, and the logic takes its decision on the
reference, so a duty of 53% or 67% moves no figure, and the model takes no duty from the core. The bridges add 1 ps to each crossing and the fb edge is as late as `t_div`
says, so apart from the limit cycle the model's static phase error is the detector's offset.
