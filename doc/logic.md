# Loop logic

`sear_ctrl` (rtl/sear_ctrl.sv) is the digital half of the loop. On every rising edge of `clk_ref` it reads the
registered detector output `early_q`, updates the bang-bang filter, the sigma-delta and the PRBS, and a separate
output bank on `upd_clk` passes the new code and copy selection to the code registers and the RSS mux. The
start-up sequencer, the band and mid searches, gear shifting, lock detection and the register block are not
built yet. Until they are, the band and mid codes and the filter gains come from the preset inputs.

## Loop filter

The filter works in fine LSB with six fractional bits (Q7.6, 13 bits, 4096 = 64 LSB). With d = +1 for
`early_q` = 1 (DCO ahead, code up, slower) and d = -1 otherwise, each edge does

    integ <= clamp(integ + d*Ki)
    code  <= clamp(integ_new + d*Kp)

with Kp = 2^-kp_shift and Ki = 2^-ki_shift LSB and both values clamped to 0..64 LSB. The final gear is
kp_shift = 3 (1/8 LSB) and ki_shift = 6 (1/64 LSB). A shift above 6 is below the resolution and gives a gain of
zero, which holds the code. The integer part of the code, F = 0..64, drives the fine array as F = 8R + C with
row[0..R-1] and col[0..C-1] high, so F = 64 sets every row and no column.

The next three fractional bits feed a first-order sigma-delta, a 3-bit accumulator at the reference rate whose
carry is the `dither` bit. The carry is formed from the accumulator and the code now in the register, so dither
and row/col always describe the same code. Over 8 cycles of a held code the dither is high frac times.

## Copy selection

The PRBS is x^7 + x^6 + 1, seeded with all ones, and steps three times per reference cycle while `rss_en` is
high. Its three low bits, all fresh each cycle, pick the copy, and `sel` is their one-hot form. With `rss_en` low
the PRBS holds and `sel` stays at copy 0. The sequence of selections repeats after 127 cycles, and every ordered
pair of consecutive selections occurs in it.

## Preset

While `preset` is high on a `clk_ref` edge, the integrator and code load `preset_integ` (clamped to 4096), the
sigma-delta accumulator loads `preset_sd`, the PRBS loads `preset_prbs`, and coarse and mid load their presets.
No decision is applied on those edges. A PRBS preset of zero would lock the LFSR, so the seed is loaded instead.
This is how a transistor run starts from the settled state of the model.

## Clocks and reset

| Clock | Edge | Registers |
|---|---|---|
| clk_ref | rising | reset synchroniser, filter, sigma-delta, PRBS, coarse, mid, rss_en |
| upd_clk | rising | output bank: coarse, mid, row, col, dither, sel |

`rst_n` is asserted asynchronously and released through a two-flop synchroniser on `clk_ref`. The output bank is
cleared asynchronously by the synchronised reset, because `upd_clk` comes from the DCO and does not run while the
ring is held. Its reset release is launched by `clk_ref`, 2 to 2.6 ns away from any `upd_clk` edge. The reset
state is band 8, mid 4, fine 32.0, dither 0, copy 0 and the PRBS seed.

## Ports

| Port | Dir | Bits | Description |
|---|---|---|---|
| clk_ref | in | 1 | buffered reference |
| upd_clk | in | 1 | output bank clock (`c9` of the RSS chain) |
| rst_n | in | 1 | asynchronous reset, active low |
| early_q | in | 1 | detector decision, 1 = feedback ahead |
| rss_en | in | 1 | random copy selection on |
| kp_shift, ki_shift | in | 4 each | gain shifts |
| preset | in | 1 | synchronous load of the preset values |
| preset_coarse, preset_mid | in | 4, 3 | band and mid codes |
| preset_integ | in | 13 | integrator, Q7.6 fine LSB |
| preset_sd, preset_prbs | in | 3, 7 | sigma-delta accumulator, PRBS state |
| coarse, mid, row, col, dither, sel | out | 4, 3, 8, 7, 1, 8 | output bank |
| fine, integ, sd_state, prbs_state | out | 7, 13, 3, 7 | live state for observation |

## Co-simulation

The model runs the RTL itself in ngspice through `d_cosim` with Icarus (`simulation="ivlng"`). The wrapper
model/cosim/sear_cosim.sv has one input vector and one output vector, because that keeps the port order fixed.
d_cosim lists a vector from its left index and both vectors are declared [0:N], so list position k is element k.

| Vector | Position | Signal |
|---|---|---|
| in | 0 | clk_ref |
| in | 1 | rst_n |
| in | 2 | upd_clk |
| in | 3 | early_q |
| in | 4 | rss_en |
| in | 5 | preset |
| out | 0..3 | coarse0..coarse3 |
| out | 4..6 | mid0..mid2 |
| out | 7..14 | row0..row7 |
| out | 15..21 | col0..col6 |
| out | 22 | dither |
| out | 23..30 | sel0..sel7 |

Output positions 0 to 22 follow the bit order of `code_reg`. The wrapper is built with

    iverilog -g2012 -o build/cosim/sear_cosim.vvp -s sear_cosim model/cosim/sear_cosim.sv rtl/sear_ctrl.sv rtl/sear_filter.sv rtl/sear_sigma_delta.sv rtl/sear_prbs.sv

and loaded with

    .model sear_logic d_cosim simulation="ivlng" sim_args=["sear_cosim.vvp" "+preset_file+NAME" "+state_file+NAME"]

The file names are optional and default to `sear_preset.txt` and `sear_state.txt` in the working directory of
ngspice. ngspice reads `=` inside a model string as a parameter, so the plusargs use `+` as the separator.

The preset file holds one `name value` pair a line in decimal, `#` starting a comment. Every name is required:

    coarse 8
    mid 4
    integ 2048
    sd 0
    prbs 127
    kp_shift 3
    ki_shift 6

The state file gets a header line and then one line 1 ps after every `clk_ref` edge with
`integ sd prbs coarse mid fine dither decisions time_ps`, the values held in the `clk_ref` domain after that edge.
`decisions` counts the edges at which a decision was applied. Its last line is the state a transistor run is
preset to.

A missing preset file, a missing, repeated or unknown name, an unparsed line or a value out of range (including
a PRBS state of 0) stops the wrapper. ngspice itself keeps running, so the wrapper prints `sear_cosim: ERROR:` with
the reason, writes `ERROR` and the reason into the state file, and drives every output unknown, which the dac
bridges show as half the supply. A script that runs the model must treat either mark as a failure.

model/cosim/smoke.cir shows the codes following `early_q` over 300 ns with gains of 1 and 1/4 LSB:

    cd build/cosim && ngspice -b ../../model/cosim/smoke.cir

## Tests

tests/rtl/sear_ctrl_tb.sv checks the filter arithmetic, the clamps, the thermometer decode, the sigma-delta,
the PRBS and the preset path, and tests/rtl/sear_cosim_tb.sv checks the wrapper's vector order, preset file and
state file. `tclsh tests/all.tcl rtl.test` builds and runs both under Icarus, runs Yosys synthesis of
`sear_ctrl` through read_slang, and fails on any failure or build error.

## Results

| Run | Result |
|---|---|
| tests/rtl/sear_ctrl_tb.sv, Icarus 13 | 873 checks, 0 failures |
| tests/rtl/sear_cosim_tb.sv, Icarus 13, good preset and seven bad ones | 0 failures, state 1238 0 96 9 6 19 0 4 after four decisions |
| model/cosim/smoke.cir, ngspice 45 with d_cosim | fine 31 after preset (integ 31.25), 38 after 25 early decisions, 30 after 25 late ones |
| Yosys read_slang synthesis of sear_ctrl | 74 flops, no latch, `check -assert` clean |
| Verilator 5.046 lint, -Wall | clean |
