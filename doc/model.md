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
The DCO therefore bounds its steps so that time points land `step_before` (2 ps) ahead of and `step_past`
(20 fs) after the next rising edge of the phases in `guard`, which it computes from its own phase. Every rising
edge of the phases that feed bridges (ph0, ph_div and ph_rss) is then seen within 20 fs, and the written
waveform interpolates the crossing over the nearly straight middle of the edge, to within a few fs. Between
edges the step grows to `step_max` (25 ps). A shorter `step_before` costs time, because ngspice restarts with a
tenth of the last step after every digital event.
`model/refclk.va` does the same for the reference, a 250 MHz clock with a finite edge (`trise` 20 ps) and an
optional sinusoidal phase modulation of peak edge displacement `pm_amp` at `pm_freq`.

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
| `sear_bbpd ref fb early_q` | fb sampled on the rising reference edge, `early_q` registered on the falling edge | `t_decide`, `t_early` |

The deck drives the 26 code lines of the DCO through one `dac_bridge` with a `t_code` (10 ps) ramp and adds
the bridge's 1 ps to the reference, so the model's reference is the buffered reference at the detector.

## Starting

The logic starts through its register port. `::model::preset_text` writes a start file that the co-simulation
wrapper turns into register writes (`doc/logic.md`), and twelve `clk_ref` boot pulses in the first 780 ps release
the reset and carry the writes before the first reference edge at `t_first` (1 ns). One `upd_clk` pulse then
fills the output bank.

A run from reset (`start reset`) writes only NDIV, RSS on and MIDSTEP, and the sequencer takes the loop from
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
| `midstep` | auto | MIDSTEP written to the logic, 8 tm/tf unless given |
| `n`, `fref` | 16, 250 MHz | divide ratio and reference |
| `t_div t_cq t_mux t_reg t_decide t_early t_pre t_logic` | 60, 20, 30, 25, 40, 30, 30, 50 ps | block delays, to be filled from the transistor blocks |
| `ph_div`, `ph_rss` | 0, auto | DCO phases of the divider and the RSS chain |
| `rss_en` | 1 | RSS on |
| `pvt coarse mid integ sd prbs kp_shift ki_shift early` | 4, auto, auto, auto, 0, 1, 3, 6, 0 | logic and register start state |
| `phase_error` | 3 ps | fb minus reference at the first edge |
| `cycles` | 200 | reference cycles after the first edge |
| `pm_amp`, `pm_freq` | 0, 1 MHz | reference phase modulation |
| `header`, `osdi_extra`, `vdd` | none, none, 0.7 V | corner header to include, extra OSDI files, supply |

The wave file (`wrdata`, one time column) holds `v(ref) v(ph0) v(ph_div) v(fb_a)`. `::model::edges` returns the
reference edges as the detector sees them, the rising edges of ph0 (the output), and the fb edges as the ph_div
edges that clocked the divider plus `t_div`. `::model::settled_state RESULT K` gives the state at reference edge
K: the logic's integrator, sigma-delta, PRBS and codes after the edge from `sear_state.txt`, the decision that
edge registers, the fb error, and the DCO phase as the fraction of a ph0 period since its last rising edge.
`::model::write_state` and `::model::write_edges` write these as text, and `::model::restart_params` turns a
state back into run parameters.

## Measurements

| Procedure | Result |
|---|---|
| `::measure::crossings FILE COLUMN THRESHOLD DIRECTION` | crossing times, linearly interpolated, `rise`, `fall` or `both` |
| `::measure::frequency EDGES` | mean frequency of edges of one direction |
| `::measure::tie EDGES N FREF START CYCLES` | peak-to-peak TIE against an ideal clock at exactly N x fref with a least-squares phase, over CYCLES reference cycles from START |
| `::measure::static_phase_error FB REF START STOP` | mean of fb minus the nearest reference edge over the reference edges in the window |
| `::measure::spur_dbc EDGES N FREF START STOP` | reference spur from the phase deviation sampled once a DCO cycle, 20 log10(amplitude/2) at fref |
| `::measure::transfer OUT REF N FREF FM START STOP` | ratio of output to reference edge displacement at FM |
| `::measure::bandwidth POINTS` | -3 dB frequency of (frequency, gain) pairs, the highest fall through -3 dB, interpolated in log frequency and dB |
| `::measure::lock_judgement COUNTS N ERRORS MODEL_ERRORS DECISIONS` | 1 when every cycle holds N DCO edges, the error stays within 15 ps, the decisions change sign twice or more, and the least-squares drift of the error less the model's over the last 20 cycles is under 1 ps; with each criterion's figure and the reasons it failed |

A missing, empty or garbled file, a row without the column, or time running backwards is an error. A TIE,
spur or transfer window whose edges are not one a cycle of the expected clock, or whose edge count does not
match its span, is refused, so a clock at the wrong frequency or with missing edges never reads as a small TIE.
The tests are in tests/measure.test.

## Results

Figures of the `model` bench in one `.ci/run` on a clean clone, model with the DCO law fitted at each corner,
noiseless, RSS on. Lock times run from reset to the first rise of `lock`, worst of N = 14 to 18 and two DCO
start phases; the bandwidths are at the code where the sequencer settled, at 2 and 4 ps of modulation.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock time, worst | 3.63 µs | 3.56 µs | 3.63 µs |
| lock time, best | 3.37 µs | 3.37 µs | 3.37 µs |
| fine LSB where N = 16 settled | 0.70 MHz | 0.65 MHz | 0.81 MHz |
| bandwidth N = 14, 2 / 4 ps | 4.32 / 3.05 MHz | 4.44 / 3.25 MHz | 5.89 / 3.53 MHz |
| bandwidth N = 16, 2 / 4 ps | 4.86 / 3.23 MHz | 3.54 / 3.45 MHz | 5.38 / 3.15 MHz |
| bandwidth N = 18, 2 / 4 ps | 3.44 / 3.18 MHz | 4.46 / 3.12 MHz | 5.39 / 3.33 MHz |
| bench CPU | 32 min | 30 min | 32 min |

Without random noise a bang-bang loop has no fixed gain. Its tracking is set by the modulation itself, so the
bandwidth at 4 ps of modulation is up to 41% below the one at 2 ps (3% at N = 16 slow, 8% at N = 18 tt), and
`bandwidth_mhz` is withheld while any N disagrees by more than 10%. The
specification's bandwidth must be measured with the seeded DCO noise present, which this model does not have
yet. The spur figures are withheld too: the model has no disturbance source at register clocking, so its only
250 MHz content is the small change of DCO frequency when the code steps within a reference cycle, which says
nothing about the circuit's spur or about RSS.

## Open points

The model takes the DCO law, the PVT scales and the mid step from the corner, but the divider and RSS delays,
the clock phases, the divider's duty at each N, the detector's offset and the skew of `fb_b` are still the
defaults in the table above. The bridges add 1 ps to each crossing and the fb edge is as late as `t_div` says,
so the static phase error of the model is zero by construction apart from the limit cycle.
