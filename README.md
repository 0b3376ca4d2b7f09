# SEAR

SEAR is a 3.5 to 4.5 GHz bang-bang all-digital PLL for the transmit clock of a quarter-rate 14 to 18 Gb/s serial
link on ASAP7. It multiplies a 250 MHz reference by N = 14 to 18 and gives the serializer four of the eight phases
of a four-stage differential ring DCO. A StrongARM detector compares the reference with the divided clock once per
reference cycle, the logic filters the decisions into a DCO code, and the code reaches the oscillator through
registers clocked at one of eight DCO-retimed copies of the reference, picked at random by a PRBS. This random
sampling spreads the update disturbance away from the reference frequency (RSS). SEAR is a pre-layout design on
the kit's predictive models, at 0.7 V ±5% over -40 to 125 °C.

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

After reset the logic starts the ring, picks one of eight drive settings of the DCO's PVT bank, a band and a
mid code by counted searches on `clk_cnt`, restarts the divider on `c0`, and acquires phase with gains that step
down from 16 and 2 LSB to 1/8 and 1/64 fine LSB. The PVT bank makes the same bands reach 3.5 to 4.5 GHz at every
corner.

| Block | Source | Devices |
|---|---|---|
| dco | `spice/dco.spice`, leaves `dco_stage`, `cap_bank`, `cap_unit`, `fine_unit`, `code_inv`, `dco_hold` | 614 |
| out_buf | `cells/out_buf.sch`, eight copies | 64 |
| divider | `spice/divider.spice`, leaves `dm45`, `div_ctl`, `tspc_dff` | 108 |
| prescale | `spice/prescale.spice` | 26 |
| bbpd | `spice/bbpd.spice`, leaves `strongarm`, `sr_latch`, `bbpd_in_buf`, `bbpd_clk_inv`, `tspc_dff` | 41 |
| ref_buf | `cells/ref_buf.sch` | 4 |
| rss_chain | `spice/rss_chain.spice` | 114 |
| rss_mux | `cells/rss_mux.sch` | 68 |
| code_reg | `spice/code_reg.spice`, leaf `code_dff` | 426 |
| sear_ctrl | `rtl/sear_ctrl.sv` and its submodules | 302 flops, 2,529 cells after Yosys |

The whole analog core is `spice/sear_analog.spice`. The design of each block is in `doc/`, and the design review
with its cases is in `doc/design_review.rst`.

## Results

Figures at the typical corner (tt, 0.70 V, 25 °C, `wire_scale` = 1) from one whole `signoff run` of `.ci/run` on a
clean clone of commit ac6cf3c. The same run covers slow and fast; the block documents hold their corner tables, and
what misses or is not measured there is in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Output range, lowest frequency | 3.5 GHz or lower | 1.85 GHz | `dco` bench, tt, transistors |
| Output range, highest frequency | 4.5 GHz or higher | 7.43 GHz | `dco` bench, tt, transistors |
| Band overlap, least adjacent pair | 20% or more | 36.9% | `dco` bench, tt, transistors |
| Fine LSB at 4 GHz, setting 3 | set from the bandwidth with noise | 0.69 MHz | `dco` bench, tt, transistors |
| Ring's supply sensitivity at 4 GHz | (sets the ripple allowed) | 5.34 MHz/mV, 1.67 mV of 250 MHz ripple for -35 dBc | `dco` bench, tt, transistors |
| Lock time from reset, worst of N = 14 to 18 and two start phases | 5 µs or less | 3.63 µs | `model` bench, tt, model |
| Loop bandwidth in use, worst of N = 14 to 18 | 2 to 5 MHz | 5.45 MHz at N = 15, missed (4.15 to 5.45 MHz, each within 10%), 9.8 dB of peaking | `model` bench, tt, loop linearised at the error spread of model runs with the ring's 100 fs period jitter |
| DCO period jitter, N = 16 | (sets the model's noise) | 100 fs, -90.7 dBc/Hz at 1 MHz | `model` bench, tt, transistors (.noise and impulse sensitivity) |
| Reference spur, RSS on, worst of N = 14 to 18 | -35 dBc or lower | -68.0 dBc at N = 17, a bound: no line 10 dB above the bins beside 250 MHz | `model` bench, tt, model with the ring's phase steps measured on transistors |
| RSS spur reduction, least of N = 14 to 18 (stretch) | 10 dB or more | withheld, no line to reduce; 3.0 to 5.2 dB by analysis | `model` bench, tt, model; `doc/rss.md` |
| Random jitter, 1 to 125 MHz (estimate) | 5 ps or less | 1.98 ps, the DCO 1.91 ps | `model` bench, tt, `scripts/jitter.py` on the ring's measured noise through the linearised loop |
| Loop holds lock on transistors, started in lock | 1 | 1 | `loop` bench, tt, transistors with the logic's RTL |
| TIE, last 20 cycles, peak-to-peak | 12 ps or less | 1.13 ps | `loop` bench, tt, transistors |
| Static phase error | 10 ps or less | 0.17 ps | `loop` bench, tt, transistors |
| Model against transistors, 20 ps reference step | 20% or less | 1.24% | `step` bench, tt, transistors and model |
| Power of the analog core | 12 mW or less | 1.30 mW | `loop` bench, tt, transistors |
| Phase spacing of the eight phases at 4 GHz, worst of 20 mismatch seeds, slow | 3 ps or less | 2.12 ps (seed 199) | `phases` bench, slow, transistors |
| Logic bench cases | no failure | 14 of 14 pass, with the ring's 126 fs of period jitter | `logic` bench, Verilator |
| Unknown outputs after reset | 0 | 0 | `logic` bench, Icarus |
| Divider count, N = 14 to 18 | all correct | all correct | `divider` bench, tt, slow and fast, transistors |
| Detector latency, 0.05 to 50 ps | one fixed cycle | 1 cycle | `bbpd` bench, tt, slow and fast, transistors |
| One rm_clk edge per reference cycle | exactly 1 | 1 | `rss` bench, tt, slow and fast, transistors |
| Code register bits holding over 6 ns | 26 | 26 | `code_reg` bench, tt, slow and fast, transistors |
| Count clock, up to 7 GHz at tt | DCO divided by 4 | 4 | `prescale` bench, tt, slow and fast, transistors |

The PVT bank makes the range and the overlap hold at slow (1.37 to 5.42 GHz) and fast (2.33 to 9.79 GHz) as
well (`doc/dco.md`). The model runs from reset through the real sequencer and locks at every N and both start
phases at all three corners, at worst in 3.63, 3.77 and 3.56 µs at tt, slow and fast (`doc/model.md`).

The bandwidth is that of the loop the product runs, linearised at the spread of the error the detector sees with
the ring's measured noise and no test tone, with the fine gain fitted on transistors at each N and corner, the
final gains and three cycles of latency (`doc/model.md`). It misses the specification's 2 to 5 MHz: at tt N = 15
runs at 5.45 MHz, and at fast four of the five N run at 5.87 to 6.62 MHz, where the fine LSB is 15% larger than at
tt and the detector sees a narrower error; slow meets it at 4.17 MHz. The row stands on `signoff/pending` until the
fine LSB at fast, or a loop-gain trim, brings it under 5 MHz. The linearised loop peaks by 9 to 11 dB near 2 to
3 MHz, because the final gains put the integral path's zero near 5 MHz, above the crossover, and the three cycles
of latency leave little phase margin; no fine LSB brings the peak under about 7 dB.

Every model run takes what the bench measured on transistors at its corner in the same run: the DCO law, the
detector's offset, and the delays of `fb`, the registers' clock and the code lines from a run of the whole core
holding one code (`doc/model.md`). The transistor loop runs with paced time steps around the reference edges and
a 2 ps step (`doc/notes/loop-time-step.md`), from the model's settled state at the law matched to the period and
the fine gain in place, so both runs start with the same integrator. It holds lock at tt, slow and fast, with 1.13,
1.07 and 2.08 ps of TIE and static phase errors of 0.17, 0.82 and 0.05 ps, most of them the detector's offset
(`doc/loop.md`). After a 20 ps reference step the transistor loop follows the model within 1.24%, 0.76% and 2.77%
at tt, slow and fast over the 24 cycles after the step (`doc/notes/step-start-decisions.md`). The logic holds lock
under the ring's measured jitter and still drops it on a stuck detector or a DCO step
(`doc/notes/logic-noise-lock-loss.md`).

The ring's phase steps, measured in the core in place at each corner, are a few fs at the reference edges and the
register clock, within their uncertainties, and about -12 fs for each fine unit switched on. A 250 MHz bin counts
as a spur only where it stands 10 dB above the mean of the 16 bins beside it, over 254 reference cycles, two
periods of the PRBS; otherwise the spur is given as that floor plus 10 dB, the largest line that could hide there.
With RSS on no bin stands out at any N or corner, so the reference spur is a bound of -68.0, -68.2 and -69.8 dBc at
tt, slow and fast, and the RSS reduction, a difference of two lines, is withheld (`doc/model.md`, "Reference
spur"; `doc/plots/spur_rss.png`). Eight copies one DCO period apart could lower a line tied to the register clock
by only 5.2, 3.9 and 3.0 dB at N = 14, 16 and 18 and leave one tied to the reference edges alone, so the 10 dB
stretch row is out of reach for this RSS (`doc/rss.md`). On a real supply, 1.67 mV of 250 MHz ripple at tt
would bring the spur to -35 dBc through the ring's supply sensitivity (1.39 mV at slow, 2.42 mV at fast).

The random-jitter estimate is 1.98, 2.78 and 1.30 ps, nearly all of it the ring's noise, and most of that inside
the loop's peaking band: 77% of the DCO's variance at tt lies between 2 and 5 MHz, where the loop raises the ring's
noise by up to 8.7 dB over the free-running ring (`doc/plots/phase_noise.png`). The eight phases at 4 GHz keep
their spacing within 2.12 ps (seed 199) over 20 mismatch seeds at slow (`doc/phases.md`), and each block's bench meets its rows
at the four conditions beyond the corners (`doc/crossings.md`).

With every wire load doubled, which stands in for layout, every row met at `wire_scale` = 1 is still met, the range
and overlap rows included (`doc/wire-doubling.md`, a `signoff run -D wire_scale=2` of 289f2a7 against the CI run
of ac6cf3c). The loop bandwidth in use reads 5.02, 4.29 and 8.43 MHz at tt, slow and fast there, and stays on
`signoff/pending`.

## Running

The typical-corner loop bench, which shows its log and progress while it runs and draws the lock-transient plot
`doc/plots/lock_transient.png` from its run (the plot in the repository is from the tt `loop` run of the
clean-clone CI run of commit ac6cf3c):

    make loop

The tests, which build everything from source, run the unit tests and the whole sign-off, print the open list and
end with a line `N passed, N failed`:

    make check

`.ci/run` installs what the checks use and runs `make check`.

Every row again with all wire loads doubled, which stands in for layout, compared with the last whole sign-off at
`wire_scale` = 1 in `doc/wire-doubling.md` (its generator is `scripts/wire_doubling.tcl`):

    make wire2

Each block's shortest bench at slow-cold, fast-hot at low supply and with the capacitors 10% against the process,
into `doc/crossings.md` (its generator is `scripts/crossings.tcl`):

    make crossings

The spectrum with RSS off and on and the phase noise by source at N = 16, `doc/plots/spur_rss.png` and
`doc/plots/phase_noise.png`, from the `model` bench's tt run of the last whole sign-off:

    make plots

## Tools

The project needs ngspice 45 with OSDI and XSPICE (`d_cosim` with Icarus), OpenVAF, xschem, Icarus Verilog,
Verilator, Yosys with `read_slang`, Tcl with tcllib, Python 3 with NumPy (the random-jitter budget), gnuplot, and
the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the
project's sign-off tool, which runs every bench at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on `signoff/pending`.
