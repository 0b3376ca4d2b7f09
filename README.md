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
                    │     c0 ─► divider restart        │                    clk_ref, upd_clk
                    │     c9 = upd_clk ─────────────────────────────────────► output bank
                    │                │                 │                              │ code, sel
                    │                ▼                 │                              ▼
                    │          code_reg (on rm_clk) ─► coarse[3:0] mid[2:0] row[7:0] col[6:0] dither ─► dco
                    │                                  │                              │ ph[7:0]
                    └─► sear_ctrl clk_ref         divider (TSPC, N = 14..18) ◄─ ph_d   ▼
                                                  prescale ÷4 ─► clk_cnt        out_buf ─► clk_out[3:0]
```

| Block | Source | Devices |
|---|---|---|
| dco | `spice/dco.spice`, leaves `dco_stage`, `cap_bank`, `cap_unit`, `fine_unit`, `code_inv`, `dco_hold` | 416 |
| out_buf | `cells/out_buf.sch`, eight copies | 64 |
| divider | `spice/divider.spice`, leaves `dm45`, `div_ctl`, `tspc_dff` | 108 |
| prescale | `spice/prescale.spice` | 26 |
| bbpd | `spice/bbpd.spice`, leaves `strongarm`, `sr_latch`, `bbpd_in_buf`, `bbpd_clk_inv`, `tspc_dff` | 41 |
| ref_buf | `cells/ref_buf.sch` | 4 |
| rss_chain | `spice/rss_chain.spice` | 114 |
| rss_mux | `cells/rss_mux.sch` | 68 |
| code_reg | `spice/code_reg.spice` | 261 |
| sear_ctrl | `rtl/sear_ctrl.sv` and its submodules | 74 flops after Yosys |

The whole analog core is `spice/sear_analog.spice`. The design of each block is in `doc/`, and the design review
with its cases is in `doc/design_review.rst`.

## Results

Figures at the typical corner (tt, 0.70 V, 25 °C, `wire_scale` = 1) from one whole `signoff run` of CI on a
clean clone, transistors unless the row says model. The same run covers slow and fast, and the figures that miss
there are in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Output range, lowest band | 3.5 GHz or lower | 2.99 GHz | `dco` bench, tt, transistors |
| Output range, highest band | 4.5 GHz or higher | 5.23 GHz | `dco` bench, tt, transistors |
| Band overlap, least adjacent pair | 20% or more | 37.0% | `dco` bench, tt, transistors |
| Fine LSB at 4 GHz | budget 0.8 MHz | 0.75 MHz | `dco` bench, tt, transistors |
| Loop locked, RSS on, N = 16 | 1 | 1 | `loop` bench, tt, transistors |
| Time-interval error, last 20 cycles | 12 ps pp or less | 5.0 ps pp | `loop` bench, tt, transistors |
| Static phase error | 10 ps or less | 0.18 ps | `loop` bench, tt, transistors |
| Power of the analog core | 12 mW or less | 0.90 mW | `loop` bench, tt, transistors |
| Reference spur, RSS on, worst N | -35 dBc or lower | -94.7 dBc | `model` bench, tt, model (code path only) |
| Loop bandwidth, N = 14, 16, 18 | 2 to 5 MHz | 4.46, 4.18, 5.75 MHz (missed at N = 18) | `model` bench, tt, model, 2 ps reference modulation |
| RSS spur reduction (stretch) | 10 dB or more | -10.6 dB | `model` bench, tt, model (code path only) |
| Unknown outputs after reset | 0 | 0 | `logic` bench, Icarus |
| Divider count, N = 14 to 18 | all correct | all correct | `divider` bench, tt, slow and fast, transistors |
| Detector latency, 0.05 to 50 ps | one fixed cycle | 1 cycle | `bbpd` bench, tt, slow and fast, transistors |
| One rm_clk edge per reference cycle | exactly 1 | 1 | `rss` bench, tt, slow and fast, transistors |

The transistor loop starts from the model's settled state with the feedback 3.6 ps early, crosses zero at
cycle 12 and ends 2.8 ps late after 24 cycles. It ran at 4.0 simulated ns per CPU minute on one thread
(1,540 CPU seconds for 103 ns). The model's spur is the code path alone, because the model does not yet
carry the DCO disturbance at register clocking, so the spur and RSS figures say nothing about the circuit.
A bang-bang loop has no fixed gain without noise, and the bandwidth read from a 2 ps modulation moves from
run to run (4.50 MHz at N = 18 in an earlier run of the same bench). The range rows miss at the slow and fast
corners, where the unregulated ring spreads by 0.71 and 1.3 to 1.38 times its typical frequency
(`doc/notes/dco-corner-coverage.md`), and the loop and model rows that need a code at N x 250 MHz fail there
with them.

![Lock transient](doc/plots/lock_transient.png)

The plot shows the phase error by reference cycle in the `loop` bench at tt, on transistors and in the model
started from the same state. `scripts/plot_lock.tcl` made it from that run's `lock_transient.txt`.

Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

## Running

The typical-corner locked loop, with its figures and the lock-transient plot `doc/plots/lock_transient.png`:

    make loop

The tests, which build everything from source, run the unit tests and the whole sign-off, print the open list and
end with a line `N passed, N failed`:

    make check

`.ci/run` installs what the checks use and runs `make check`.

## Tools

The project needs ngspice 45 with OSDI and XSPICE (`d_cosim` with Icarus), OpenVAF, xschem, Icarus Verilog, Yosys
with `read_slang`, Tcl with tcllib, gnuplot, and the ASAP7 kit under `$PDK_ROOT`. It also needs `signoff`, the
project's sign-off tool, which runs every bench at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on `signoff/pending`.
