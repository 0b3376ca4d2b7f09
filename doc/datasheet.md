# SEAR datasheet

SEAR is a bang-bang all-digital PLL for the transmit clock of a quarter-rate serial link at 14 to 18 Gb/s, on
ASAP7. It multiplies a 250 MHz reference by N = 14 to 18 to 3.5 to 4.5 GHz and hands the serializer four phases of
that clock, 90 degrees apart. The oscillator is a four-stage differential ring with eight phases, tuned by a PVT
bank of drive legs and by coarse, mid and fine capacitor banks. A StrongARM detector compares the reference with
the divided clock once a reference cycle, and the logic (`sear_ctrl`) filters its decisions into the DCO code. The
code registers are clocked at one of eight DCO-retimed copies of the reference, picked at random each cycle by a
PRBS, so the disturbance of a code update is spread away from the reference frequency (random sampling, RSS).

SEAR is a pre-layout design on the kit's predictive models. The analog core is drawn as schematics and simulated
on transistors, and the logic is RTL that runs in every loop simulation and goes through the OpenROAD flow. The
design of each block is in its own document in `doc/`.

## Block diagram

```
 ref_in ─► ref_buf ─┬──────────────────────────────► bbpd ─► early_q (on ref fall) ──┐
                    │                                  ▲ fb, fb_b                     │
                    ├─► rss_chain (10 TSPC on ph_s)    │                              ▼
                    │     c0..c8 ─► rss_mux ─► rm_clk  │                   sear_ctrl (SystemVerilog)
                    │     c0 ─► divider restart        │              clk_ref, clk_cnt, upd_clk, reg_*
                    │     c9 = upd_clk ─────────────────────────────────────► output bank
                    │                │                 │                              │ code, sel
                    │                ▼                 │                              ▼
                    │   code_reg (on rm_clk) ─► pvt[2:0] coarse[3:0] mid[2:0] row[7:0] col[6:0] dither ─► dco
                    │                                  │                              │ ph[7:0]
                    └─► sear_ctrl clk_ref         divider (TSPC, N = 14..18) ◄─ ph_d   ▼
                                                  prescale ÷4 ─► clk_cnt        out_buf ─► clk_out[3:0]
```

`ph_d`, `ph_s` and `ph_c` are buffered copies of ph1, ph3 and ph5 for the divider, the RSS chain and the prescaler,
and `clk_out[3:0]` are ph0, ph2, ph4 and ph6 through the same buffer.

After reset the logic starts the ring, chooses one of the eight PVT settings, a band and a mid code by counted
binary searches on `clk_cnt` (the DCO divided by 4), restarts the divider and acquires phase with gains that step
down from 16 and 2 fine LSB to 1/8 and 1/64 LSB. In tracking it hands the fine code over to the mid bank before it
reaches an end. `doc/logic.md` describes the sequence and the filter.

## Ports

| Port | Dir | Bits | Description |
|---|---|---|---|
| ref_in | in | 1 | 250 MHz reference, full-swing CMOS |
| rst_n | in | 1 | asynchronous reset, active low |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 24 | register write data |
| reg_we | in | 1 | register write enable, taken on the rising edge of the buffered reference |
| reg_rdata | out | 24 | data of the addressed register, combinational |
| clk_out | out | 4 | serializer clocks at N × 250 MHz, clk_out[k] at k × 90 degrees |
| lock | out | 1 | loop locked |
| cal_fail | out | 1 | the target frequency is out of the banks' reach, and the sequencer has stopped |
| vdd, vss | supply | | 0.7 V, one supply for the core and the logic |

Inside SEAR the analog core (`spice/sear_analog.spice`) and the logic (`rtl/sear_ctrl.sv`) meet at these nets:

| Net | From | To | Description |
|---|---|---|---|
| clk_ref | ref_buf | logic, bbpd, rss_chain | buffered reference, the logic's main clock |
| early_q | bbpd | logic | decision, 1 when the feedback is ahead |
| clk_cnt | prescale | logic | DCO divided by 4, for the frequency counter and the watchdog |
| upd_clk | rss_chain (`c9`) | logic | clock of the logic's output bank |
| pvt, coarse, mid, row, col, dither | logic | code_reg | DCO code, 26 bits |
| sel | logic | rss_mux | one-hot copy selection, 8 bits |
| dco_en | logic | DCO | ring running |
| div_restart, div_p4, div_s | logic | divider | divider hold and ratio, N = 4P + S |

## Registers

The register port is synchronous to `clk_ref`, the buffered reference. A write takes `reg_wdata` on the rising edge
at which `reg_we` is high, so the host drives the port from the reference's clock domain; our benches change it on
the falling edge. Writes are taken from the third `clk_ref` rising edge after `rst_n` rises. Bits not listed read 0.

| Address | Register | Bits | Reset | Content |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 rss_en, 2 manual, 3 restart | 0x3 | restart is a strobe and reads 0 |
| 1 | NDIV | 4:0 | 16 | N, 14 to 18; other values are refused |
| 2 | GEAR | 3:0 final Kp shift, 7:4 final Ki shift | 0x63 | final Kp = 1 LSB >> Kp shift, Ki = 1 LSB >> Ki shift (0x63 gives 1/8 and 1/64 LSB); shifts above 6 are refused |
| 3 | CODE | 2:0 frac, 9:3 fine, 12:10 mid, 16:13 coarse, 19:17 pvt | manual code pvt 4, coarse 10, mid 2, fine 32.0 | written: the manual code; read: the live code |
| 4 | STATE | 2:0 sigma-delta, 9:3 PRBS, 12:10 integrator 1/64 LSB bits | 0, 0x7F, 0 | written: loads the loop state; read: the live state |
| 5 | MIDSTEP | 8:0 | 260 | mid step in fine LSB with three fractional bits (32.5 LSB) |
| 6 | STATUS | 0 lock, 1 cal_fail, 5:2 state, 13:6 slips | 0 | a write clears slips |
| 7 | BANDSTEP | 8:0 | 194 | band handover offset, a band step less the step from mid 2 to mid 7, in fine LSB with three fractional bits (24.25 LSB) |

With the reset values SEAR runs the whole sequence by itself and locks at N = 16 (4 GHz). Setting CTRL.enable or
CTRL.restart, or clearing CTRL.manual, starts the sequence at the PVT search. CTRL.manual holds the DCO at the CODE
register's code with the loop open, and STATE loads a settled loop state; both are for test. STATUS.state is the
sequencer state of `doc/logic.md` (8 is tracking, 10 is failed), and STATUS.slips counts losses of a set lock.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.70 V ±5% (0.665 to 0.735 V) |
| Temperature | -40 to 125 °C |
| Reference | 250 MHz |
| Divide ratio N | 14 to 18 |
| Output | N × 250 MHz, 3.5 to 4.5 GHz, four phases |
| Load on each clk_out | 10 fF and 20 µm of wire, as the benches drive it |

Every row is held at three corners, which combine the process, the supply and the temperature:

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 0.700 V | 25 °C | nominal | nominal |
| slow | ss | 0.665 V | 125 °C | +15% | +10% |
| fast | ff | 0.735 V | -40 °C | -15% | -10% |

Every local net carries 0.15 fF of wire, and the nets between blocks carry the lengths of the floorplan sketch
below at 0.2 fF/µm. A run with `-D wire_scale=2` doubles all of them, which stands in for layout
(`doc/wire-doubling.md`).

## Integration

**Supply.** The core and the logic share one 0.7 V supply. In lock at N = 16 the analog core takes 1.30 mW
(`loop` bench, tt, transistors) and the routed logic 0.83 mW at the typical library with the data inputs toggling
once in ten reference cycles (`flow` bench, OpenROAD), 2.13 mW in all (clean-clone CI run of 52b5fcd). The ring's frequency follows the supply, so the supply's
content at 250 MHz must stay below the ripple given under "Supply ripple" below, 1.39 mV at the slow corner.

**Reference.** `ref_in` takes a full-swing 250 MHz clock, which `ref_buf` buffers for the detector, the RSS chain
and the logic. The random-jitter estimate takes a reference with a white floor of -150 dBc/Hz, so a noisier
reference adds its own jitter inside the loop bandwidth.

**Reset and lock.** The reference must run when `rst_n` is released, because the logic leaves reset through a
two-flop synchroniser on `clk_ref`. While `rst_n` is low the ring is held and `clk_out` is static. After
the release the logic starts the ring and searches for the PVT setting, the band and the mid code, which takes
about 2.65 µs at N = 16, and then acquires phase until `lock` rises, at 3.50 µs in the run of
`doc/plots/lock_reset.png` (`model` bench, tt, model, `signoff sim` of 5c30603). A ratio other
than 16 is written to NDIV from the third `clk_ref` rising edge with `rst_n` high. A write on the first two is
lost. A write clears `lock` and starts the sequence again. The
specification allows 5 µs from reset to lock. The worst lock time of the model over N = 14 to 18 and two start
phases was 3.63 µs at tt, 3.77 µs at slow and 3.56 µs at fast (`model` bench, model, clean-clone CI run of
ac6cf3c), and the logic bench's worst over its envelope of DCO fits was 4.11 µs (`doc/logic.md`). Until `lock` is
high the serializer must not use `clk_out`, because during the searches it runs at the probe codes, up to 5.49 GHz
at tt and 6.96 GHz at fast (`f_probe_max_ghz`, `dco` bench, transistors, clean-clone CI run of 48a3129).

**Serializer clocks.** `clk_out[3:0]` are buffered from the ring phases ph0, ph2, ph4 and ph6, so they rise at 0,
90, 180 and 270 degrees of the output period. All eight phases carry the same buffer, whose input is the only load
it puts on the ring, so the ring sees equal loads whatever each buffer drives. The adjacent spacing of the eight
phases at 4 GHz stays within 2.12 ps of a period over 8 for 20 mismatch seeds at slow (`phases` bench, transistors,
clean-clone CI run of ac6cf3c), against the specification's 3 ps.

**Loss of lock.** `lock` falls on a slipped cycle (a count error of two in 64 cycles, or of two counts since `lock`
rose), on a fine code held at an end stop, or when the decisions stay one-sided for 240 cycles. The logic then
restarts the mid search, or the band search when the frequency is off by more than a band, and raises `lock` again
by itself. During those searches `clk_out` runs at the search codes, away from N × 250 MHz, until `lock` rises. The
reference watchdog clears `lock` when no reference edge comes for 64 `clk_cnt` cycles, and the sequence restarts
when the reference returns.

**Temperature after calibration.** In lock the logic follows supply and temperature with the fine array, the mid
bank and the bands of the PVT setting chosen at calibration, which it keeps. The ring's period at a fixed code moves
by 25 to 34% from -40 to 125 °C, more than one setting's bands can always follow. Calibrated at either end of the
range, lock held while the temperature moved at least 115 °C toward the other end, at every N and corner, and over
the whole range in 16 of 30 runs (`model` bench drift case, `signoff sim` of commit ca634f0, `doc/logic.md`). The
runs calibrate at the ends only. Past that reach the fine code meets an end stop of the coarse range and `lock`
falls. The logic then calibrates again from the PVT search and locks at another setting, 3.6 µs later in the logic
bench's S2_band_end, during which `clk_out` runs at the search codes.

**cal_fail.** `cal_fail` rises when the target N × 250 MHz lies beyond what the banks reach at the chosen
setting, after at most one retry in the neighbouring band. The sequencer then stops with the code held, `lock` low
and the divider held, and waits for CTRL.restart or a new NDIV. The logic bench checks that it is right for
targets 1% inside and outside the fastest and the slowest codes (`doc/logic.md`). The DCO reaches 1.85 to 7.43 GHz
at tt, 1.37 to 5.42 GHz at slow and 2.33 to 9.79 GHz at fast (`dco` bench, transistors, clean-clone CI run of
ac6cf3c), far beyond 3.5 to 4.5 GHz, so with a 250 MHz reference `cal_fail` means a reference far off its
frequency or a fault.

## Results

<!-- results: generated by scripts/datasheet.tcl; do not edit -->
Figures of clean-clone CI run of b329b0c, at `wire_scale` = 1. A dash marks a corner at which the row is not held,
and "open" a row on `signoff/pending`. Model is the behavioural loop model, schematic the transistor benches on the
schematic netlists, event simulation the logic bench and flow the OpenROAD flow of the logic.

| Row | Limit | Unit | tt | slow | fast | Status | Source |
|---|---|---|---|---|---|---|---|
| Output range, lowest band's lowest frequency (transistors, DCO bench) | 3.5 or less | GHz | 1.848 | 1.366 | 2.333 | met | schematic |
| Output range, highest band's highest frequency (transistors, DCO bench) | 4.5 or more | GHz | 7.433 | 5.419 | 9.799 | met | schematic |
| Least overlap of adjacent bands, share of a band (transistors, DCO bench) | 20 or more | % | 36.8 | 36.55 | 36.63 | met | schematic |
| Reference spur at 250 MHz offset, RSS on, worst N (model) | -35 or less | dBc | -71.92 | -72.47 | -79.8 | met | model |
| Random jitter, 1 to 125 MHz, rms (model estimate) | 5 or less | ps | 2.02 | 2.61 | 1.323 | met | model |
| Time-interval error, last 20 locked reference cycles, RSS on, peak-to-peak (transistors) | 12 or less | ps | 1.037 | 1.131 | 1.829 | met | schematic |
| Adjacent spacing error of the eight phases at 4 GHz, worst of 20 seeds, untrimmed (transistors, DCO bench) | 3 or less | ps | - | 2.12 | - | met | schematic |
| Static phase error, magnitude of the mean, untrimmed (transistors, locked run) | 10 or less | ps | 0.2024 | 0.9363 | 0.1272 | met | schematic |
| Lock time from reset, band search included, worst N (model) | 5 or less | us | 3.561 | 3.625 | 3.625 | met | model |
| Power of the analog blocks in lock (transistors) | 12 or less | mW | 1.3 | - | - | met | schematic |
| Loop bandwidth, every N (model) | 2 to 5 | MHz | not printed | not printed | not printed | not printed (open) | model |
| Transistor loop started from preset codes with a phase error holds lock, RSS on, typical corner | 1 or more |  | 1 | - | - | met | schematic |
| Transistor loop started from preset codes with a phase error holds lock, RSS on, every corner | 1 or more |  | 1 | 1 | 1 | met | schematic |
| Model against transistors on the response to a 20 ps reference phase step, largest difference as a share of the step | 20 or less | % | 2.503 | 2.314 | 13.2 | met | schematic and model |
| Failed checks of the self-checking logic bench around the model | 0 |  | 0 | - | - | met | event simulation |
| Unknown outputs after reset in Icarus | 0 |  | 0 | - | - | met | event simulation |
| Worst setup slack of the routed logic, slow and fast corners | 0 or more | ns | 0.1033 | - | - | met | flow (OpenROAD) |
| Worst hold slack of the routed logic, slow and fast corners | 0 or more | ns | 0.0085 | - | - | met | flow (OpenROAD) |
| Violations left after detailed routing of the logic | 0 |  | 0 | - | - | met | flow (OpenROAD) |
| Power of the routed logic at 250 MHz, typical library | 12 or less | mW | 0.9235 | - | - | met | flow (OpenROAD) |
| Reference spur with RSS off less the spur with RSS on, worst N (model) | 10 or more | dB | not printed | not printed | not printed | not printed (stretch) | model |
| Random jitter, 1 to 125 MHz, rms (model estimate) | 4 or less | ps | 2.02 | 2.61 | 1.323 | met (stretch) | model |
| Transistor divider counts N for all five N = 14 to 18 at N x 250 MHz (second review, divide-by-5) | 1 or more |  | 1 | 1 | 1 | met | schematic |
| Detector decision read with one fixed latency for input errors of 0.05 to 50 ps (design review R6) | exactly 1 |  | 1 | 1 | 1 | met | schematic |
| Exactly one rm_clk edge per reference cycle at the selected copy, all eight selections | exactly 1 |  | 1 | 1 | 1 | met | schematic |
| Every code register bit loads on rm_clk | 26 or more |  | 26 | 26 | 26 | met | schematic |
| Count clock is the DCO phase divided by four | exactly 4 |  | 4 | 4 | 4 | met | schematic |
| Lock losses while the temperature moves from one end of -40 to 125 degC to the other after calibration, N = 14 to 18, both ways (model) | 0 |  | 5 | 6 | 3 | missed at tt, slow, fast (open) | model |

Open rows and goals, from `signoff/pending`:

- Loop bandwidth, every N (model) (`loop_bandwidth`): the bandwidth in use (the loop linearised at the spread of its own error with the ring's noise and no tone) misses 2 to 5 MHz at fast: there four of five N run at 5.42 to 6.40 MHz and N = 14 is uncertain by 10.1%, so bandwidth_mhz is withheld; at tt every N runs at 3.48 to 4.99 MHz but N = 15 is uncertain by 10.1%, over the 10% that prints the figure, and slow meets it at 4.19 MHz (model bench, clean-clone CI run of b329b0c, where the PVT probe at band 10 puts the target at higher bands and the fine LSB at N = 16 at 0.62, 0.60 and 0.70 MHz); the fine LSB at fast or a loop-gain trim must bring it under 5 MHz, after the specification is built (doc/notes/model-bandwidth-noise.md)
- Lock losses while the temperature moves from one end of -40 to 125 degC to the other after calibration, N = 14 to 18, both ways (model) (`temperature_drift`): out of reach by analysis and three recorded attempts: calibrated at one end of -40 to 125 degC, tracking keeps the PVT setting, whose coarse range spans 1.54 to 1.63, while the ring's period at a fixed code moves 25 to 34% over the range and the logic cannot tell which way it will go, so a target centred within one PVT step (9 to 19%) keeps 24 to 28% at most each way; lock held for at least 117, 115 and 132 degC at tt, slow and fast, and over the whole range in 16 of 30 runs (drift_lock_losses 5, 6 and 3, drift_reach_degc 117.3, 115.3 and 132.3, model bench, signoff sim of ca634f0); the attempts on the same laws: band handover (least reach 110, 76 and 10 degC), BANDSTEP matched (110, 76, 108), PVT probe at band 10 mid 2 (117, 115, 132) (doc/notes/temperature-drift-reach.md)
<!-- end of results -->

## Supply ripple

A ripple of amplitude A at fm = 250 MHz on the supply frequency-modulates the ring, and with a supply sensitivity K
each sideband is 20 log10(K·A / (2 fm)) dBc. The ripple that brings the reference spur to -35 dBc is therefore
A = 2 · 10^(-35/20) · fm / K (`doc/dco.md`, "Supply sensitivity"). The `dco` bench measures K at the N = 16 code
with every supply of its deck moved by ±5 mV (transistors, `wire_scale` = 1):

| Figure | tt | slow | fast |
|---|---|---|---|
| supply_sensitivity_mhz_per_mv | 5.34 | 6.39 | 3.68 |
| ripple_35dbc_mv, 250 MHz ripple for a -35 dBc spur | 1.67 | 1.39 | 2.42 |

These are the figures of the clean-clone CI run of ac6cf3c at tt (README) and of `signoff sim` runs of 89f428e at
all three corners (`doc/dco.md`), and `signoff sim` runs of 5c30603 read the same to three digits. The spur of the
loop itself on an ideal supply is a bound of -68.0 dBc at tt (`model` bench, model, clean-clone CI run of ac6cf3c),
so the ripple sets the spur in practice. For -35 dBc the supply's 250 MHz content must stay under 1.39 mV in
amplitude, the slow corner's figure. With every wire load doubled the slow corner reads 6.62 MHz/mV and 1.34 mV
(`signoff sim` of 89f428e with `-D wire_scale=2`, `doc/dco.md`).

## Jitter peaking

The bang-bang loop linearised at the spread of its own error peaks by 9.8 dB at tt, 11.1 dB at slow and 9.1 dB at
fast (`peaking_db`, largest of N = 14 to 18, `model` bench, model, clean-clone CI run of ac6cf3c). The peak lies
near 2 to 3 MHz, because the final gains put the integral path's zero near 5 MHz, above the crossover, and the
three cycles of latency leave little phase margin (`doc/model.md`). Most of the random jitter is the ring's noise
in that band. At tt 77% of the DCO's variance inside the loop lies between 2 and 5 MHz, where the loop raises the
ring's noise by up to 8.7 dB over the free-running ring, and the random jitter from 1 to 125 MHz is 1.98 ps against
the specification's 5 ps (`doc/plots/phase_noise.png`). A `signoff sim` of the model bench at tt of 5c30603 read
9.82 dB of peaking and 1.98 ps.

## Plots

| Plot | Content | Run |
|---|---|---|
| `doc/plots/dco_tuning.png` | frequency of the eight PVT settings at the fastest code, the PVT search probe and the slowest code, against the fine units switched on | `dco` bench, tt, slow and fast, transistors, `signoff sim` of 5c30603 |
| `doc/plots/dco_bands.png` | the 16 bands at the setting that the calibration picks for N = 16, each from mid 7 fine 64 to mid 0 fine 0 | same runs |
| `doc/plots/lock_reset.png` | DCO frequency each reference cycle, fine code, sequencer state and lock from reset, N = 16 | `model` bench, tt, model, `signoff sim` of 5c30603 |
| `doc/plots/lock_transient.png` | phase error of the transistor loop started in lock, against the model from the same state | `loop` bench, tt, transistors with the logic's RTL, clean-clone CI run of ac6cf3c |
| `doc/plots/phase_noise.png` | phase noise by source at N = 16, with the free-running ring | `model` bench, tt, estimate from the ring's measured noise, clean-clone CI run of ac6cf3c |
| `doc/plots/spur_rss.png` | output phase spectrum at N = 16 with RSS off and on, 254 reference cycles | `model` bench, tt, model, clean-clone CI run of ac6cf3c |
| `doc/plots/floorplan.png` | floorplan sketch of the analog core and the logic | no run; the wire lengths of `spice/sear_analog.spice`, the logic at the die of the `flow` bench, clean-clone CI run of 52b5fcd |
| `doc/plots/sear_ctrl_routed.png` | the routed logic, metals M2 to M7 | `flow` bench, OpenROAD, clean-clone CI run of 52b5fcd |

The tuning curves have three measured codes a setting, because the `dco` bench measures each setting at the ends of
its coarse range and at the probe. The lines through them take the period as linear in the units switched on
(184 a band, 32 a mid step, 3048 at the slowest code), and the probe point shows how closely that holds. The bands
panel shows the overlap that the `band_overlap` row holds, 36.8 to 36.9% at the three corners in these runs.

![DCO tuning](plots/dco_tuning.png)

![DCO bands](plots/dco_bands.png)

In the lock transient from reset the PVT search probes three settings at band 8, the band search four bands and
the mid search three mid codes, each with its count window. The divider restarts at 2.66 µs with the integrator
at fine 32, the fine code settles near fine 15 as the gears step down, and `lock` rises at 3.50 µs.

![Lock from reset](plots/lock_reset.png)

![Lock transient on transistors](plots/lock_transient.png)

![Phase noise](plots/phase_noise.png)

![Spectrum with RSS off and on](plots/spur_rss.png)

The floorplan is a sketch, not a layout, since only the logic is placed and routed. It shows where the blocks sit
and which nets cross between them, and its wire lengths are those that `spice/sear_analog.spice` loads each net
with. The logic is drawn at the 30.3 µm square die on which the `flow` bench places and routes it (2,872 cells,
400 µm² of cells at 50% utilization, clean-clone CI run of 52b5fcd).

![Floorplan sketch](plots/floorplan.png)

![Routed logic](plots/sear_ctrl_routed.png)

The plots are drawn with gnuplot by `scripts/plot_dco.tcl`, `scripts/plot_reset.tcl`, `scripts/plot_floorplan.tcl`,
`scripts/plot_lock.tcl`, `scripts/plot_jitter.tcl` and `scripts/plot_spur.tcl`, and the routed logic by
`scripts/flow_image.py` with KLayout (`make flow`).
