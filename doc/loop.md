# Loop bench

`scripts/loop.tcl` is both the `model` and the `loop` bench. It runs in the folder that signoff gives it, takes the
corner from `$SIGNOFF_HEADER` and the leaf netlists from `$SIGNOFF_NETLIST`, and measures everything it needs at
that corner itself, so the two benches share no results.

## Blocks and model

The transistor DCO with its eight buffers is stepped through two sets of codes (`::dco::measure`). The first set
spans the coarse bank and places the band for N x 250 MHz. The second set sits around the chosen code, and its
least-squares fit of the period against the codes gives the model's t0, tc, tm, tf and td. At tt the fine LSB
comes to 0.75 MHz at 4 GHz.

As the `model` bench it settles the model at N = 14, 16 and 18 with RSS on and off for the spur, and measures the
closed-loop bandwidth at each N from a 2 ps sinusoidal reference modulation at 1 to 8 MHz. It prints `spur_dbc`,
`rss_gain_db` and `bandwidth_mhz`. The sequencer and the jitter budget are not built, so `lock_time_us` and
`rj_ps` are not printed.

## Transistor run

As the `loop` bench it goes on at N = 16 with RSS on. The whole analog core is `spice/sear_analog.spice`, with the
logic as the RTL under `d_cosim` and the divide ratio tied, because the register block is not built.

1. The model settles from its fitted preset code, and its state 280 reference cycles in (codes, integrator,
   sigma-delta and PRBS) is the handover.
2. A 6.4 ns calibration run of the whole transistor deck, with the logic held in preset at the handover code,
   measures the DCO period in place. The model is scaled to it and settled again. If the band or mid code moves,
   the calibration is repeated at the new code.
3. The reference is placed so that the calibration's last feedback edge, moved by the small change of period,
   lands 3 ps before a reference edge. The logic leaves preset 2 ns after that edge.
4. The transistor run goes on for 24 reference cycles. The model is run again from the same state and error.

Every flop of the core starts from a set state with `uic` (`doc/notes/loop-start-state.md`).

## Figures

| Figure | Meaning |
|---|---|
| locked | 1 when every cycle holds one fb edge and N output edges between fb edges, the error stays within 15 ps after cycle 10, and the initial error crosses zero |
| tie_pp_ps | peak-to-peak TIE of `clk_out0` against an ideal N x 250 MHz clock with a fitted phase, last 20 cycles |
| static_phase_error_ps | magnitude of the mean of fb less `clk_ref` at the detector, last 20 cycles |
| power_mw | mean supply power of the analog core, last 20 cycles |
| model_tie_window_pp_ps | the model's TIE over the same start and window |
| model_tie_steady_pp_ps | the model's TIE in its settled run |
| rate_ns_per_cpu_min | simulated ns per CPU minute of the transistor run |

The logic's lock flag is not built, so `locked` is read from the waveform alone. The run also writes
`lock_transient.txt`, the error by cycle on transistors and in the model, from which `make loop` draws
`doc/plots/lock_transient.png`.
