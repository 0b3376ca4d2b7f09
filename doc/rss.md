# RSS timing blocks

The random-sampling update path turns the reference into eight copies one DCO period apart, picks one of them each
reference cycle, and clocks the DCO code registers on it. It is built from one shared flop, `tspc_dff`, plus the
`rss_mux` leaf. The same flop also serves the count prescaler, the divider and the detector's output register.
The code registers use `code_dff`, the same flop with a static keeper (see `doc/code_reg.md`).

## Shared flop

`tspc_dff` is a rising-edge true single-phase clock flop: a p-type input stage that follows d while the clock is low,
a precharged n-type stage (node b) that evaluates on the rising edge, an n-type output latch (node qb) and an output
inverter for q. It has 11 devices, all `lvt` at 20 nm.

| Device | Fins | Role |
|---|---|---|
| NP1, NP2 | 3, 3 | input stack, d and clk |
| NN1 | 2 | input pull-down, d |
| NP3 | 2 | precharge of b |
| NN2, NN3 | 4, 4 | evaluate stack, a and clk |
| NP4 | 3 | qb pull-up, b |
| NN4, NN5 | 3, 3 | qb pull-down, b on top, clk at the foot |
| NP5, NN6 | 4, 3 | q inverter |

The evaluate stack is stronger than the qb pull-down, so the precharged b falls before the qb pull-down conducts and
q stays quiet when it holds a low (see `doc/notes/tspc-output-glitch.md`). qb itself still dips to about 0.42 V for
a few picoseconds after each edge, so every load that must not see the dip takes q. qb is fine as the d input of
another flop, for example in a toggle or a Johnson counter.

Stage 3 is dynamic while the clock is low and stage 2 while it is high. A deck with these flops needs an `.ic` on
every qb node, because the operating point has no defined value for them (see `doc/notes/tspc-operating-point.md`).

| Figure | tt | slow | Run |
|---|---|---|---|
| Toggles correctly, fan-out of four | at 4.5 GHz | at 4.5, 7 and 7.5 GHz | toggle deck of the flop, outside the benches |
| clk-to-q, fan-out of four, 4.5 GHz | 18 ps | 25 ps | same deck |
| q disturbance on a held low | | 16 mV | hold deck, 4.5 GHz, fan-out of four |
| qb droop after 4 ns with the clock low | | 71 mV | same deck |
| q disturbance after 4 ns with the clock high | | 4 mV | same deck, clock held high |
| setup, rising / falling d | -1.2 / 7.0 ps | -1.5 / 8.5 ps | `benches/tspc_window.sp` |
| hold, rising / falling d | 1.4 / -6.5 ps | 1.9 / -7.1 ps | same |
| sampling window | 8.4 ps | 10.4 ps | same |

Setup is the least time from d to the clock edge at which the new value reaches q within 60 ps. Hold is the least
time from the edge to a d change at which q keeps the old value, without crossing mid-supply, until just before the
next edge. Both are taken pin to pin at the flop with 300-ohm sources and two-inverter buffers on d and clk.

## Copies and pulses

`rss_chain` retimes the reference with one flop on the buffered phase `ph_s` (`c0`), then shifts it through nine more
flops on the same clock (`c1` to `c9`). Since every copy is launched by the same clock net from an identical flop,
copy k rises kT after `c0`. `c9` is `upd_clk` for the logic's output bank. The phase enters through a 4-fin inverter
and a 14/12-fin inverter that drives the ten clock pins (120 fins) and 10 um of wire. The block has 114 devices.

`rss_mux` forms every pulse `p_k = c_k & !c_(k+1)` before the selection. Eight 2-fin inverters give `!c_1` to `!c_8`,
two AND-OR-invert halves of four 3-device branches (sel_k, c_k, !c_(k+1)) pull `low_b` or `high_b` down during
the selected pulse, and a NAND of the two halves gives `rm_clk`. The pull-ups are four series groups of three
parallel devices. The block has 68 devices.

Every `c_k` falls a period before `c_(k+1)`, so no `p_k` is ever high on the falling wave of the copies. `sel`
changes just after `upd_clk`, when pulse 7 has ended and pulse 0 of the next cycle is at least 1.4 ns away, so a
sel change can never reach `rm_clk`, whatever the skew between the sel bits. A pulse-after-select design with two
pass-gate selectors was tried first and has a runt on some sel changes (see `doc/notes/rss-mux-select-hazard.md`).

The copies see equal loads inside the mux for k = 1 to 7. `c0` also clocks the divider's restart flop through
12 um of wire, which makes it the latest of the copies relative to its neighbour.

## Code registers and prescaler

`code_reg` holds the 26 code bits on `rm_clk` in the bit order of the interface (pvt 0 to 2, coarse 3 to 6,
mid 7 to 9, row 10 to 17, col 18 to 24, dither 25): the PVT and band bits in `code_latch` latches, which change
only during the searches, and the rest in `code_dff` flops. The block has 370 devices. Its clock tree, storage,
start state, bench and figures are in `doc/code_reg.md`.

`prescale` is a two-flop Johnson counter on a 2/6-fin clock buffer, giving `clk_cnt` at a quarter of `clk` with
50% duty. It has 26 devices. The PVT and band searches count `clk_cnt` while the DCO runs well above 4.5 GHz,
so `benches/prescale.sp` runs one prescaler at each of 3.5, 4.5, 5.5, 6, 7, 8 and 9 GHz and judges those up to
the corner's highest search frequency (7 GHz at tt, 6 at slow, 9 at fast, told apart by `cscale`). Each prints
`clk_cnt_edges_per_16`, or -1 when its count, ratio or full swing is wrong, and `f_max_ok_ghz` is the highest
frequency of the list counted right with every lower one.

## Ports

| Block | Ports |
|---|---|
| tspc_dff | `d clk q qb vdd vss` |
| rss_chain | `ref ph_s c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vdd vss` |
| rss_mux | `c0 .. c8 sel0 .. sel7 rm_clk vdd vss` |
| code_reg | `rm_clk d0 .. d25 q0 .. q25 vdd vss` |
| prescale | `clk clk_cnt vdd vss` |

## Measured timing

`benches/rss.sp` drives `ph_s` and the reference from 300-ohm sources through two-inverter buffers, with the
reference edge half a period off the phase edge. `c0` clocks a divider restart flop, `rm_clk` drives the code
register's input inverter, and `c9` drives the logic's clock root buffer. The sel lines come from the logic's
output bank as the transistor loop deck gives them (`scripts/core.tcl`). Eight digital flops on the root buffer's
output form a one-hot ring with 50 ps from the clock to their outputs, and each output reaches its `sel` pin
through a bridge with 15 ps edges and a kit inverter of 3 and 2 fins, the output stage of an x2 cell. The ring
steps sel through 0 3 6 1 4 7 2 5 on every `upd_clk`. The deck runs 8 reference cycles at 4 GHz and 4 cycles each
at 3.5 and 4.5 GHz. For every cycle it checks that exactly one `rm_clk` edge falls in the cycle and at the
selected copy, and it prints nothing for the figures when any cycle fails.

| Figure (`benches/rss.sp`) | tt | slow | fast | Worst case |
|---|---|---|---|---|
| copy spacing error, c0 to c8, max abs(c_k - c_(k-1) - T) | 3.84 ps | 5.54 ps | 2.79 ps | c0 to c1 |
| upd_clk spacing error (c9 - c8 - T) | 1.46 ps | 2.06 ps | 1.09 ps | |
| rm_clk edges per reference cycle | exactly 1 | exactly 1 | exactly 1 | every cycle |
| narrowest rm_clk pulse | 227.0 ps | 229.9 ps | 224.5 ps | 4.5 GHz |
| selected copy to rm_clk | 47.5 ps | 63.0 ps | 36.8 ps | |
| upd_clk to the next c0 | 1.435 ns | 1.437 ns | 1.433 ns | 3.5 GHz |
| reference edge to the sampling clock edge | 121 to 153 ps | 127 to 159 ps | 118 to 149 ps | |

Each column comes from the 3.5, 4 and 4.5 GHz settings of one `signoff sim signoff/sear.toml rss` run at that
corner on commit 9580967 (BSIM-CMG transistors, `wire_scale` 1, outside CI). At the crossings the bench meets its
row as well (`doc/crossings.md`). The same deck with the ring started with two ones read two `rm_clk` edges in every
cycle, and with none it read no edge; both printed no figure. An earlier ring of `tspc_dff` flops lost its one-hot
state at fast-hot (`doc/notes/crossings-rss-sel-ring.md`). An earlier 4 GHz run (first mux, sel ring directly on
`c9`, 20 um of wire on `c0`) gave 12 ps on c0 and 21 ps on c9, which is why the bench puts the logic's root buffer
on `upd_clk`.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| prescale edges per 16 clk cycles | 4 at 3.5 to 7 GHz | 4 at 3.5 to 6 GHz | 4 at 3.5 to 9 GHz | `benches/prescale.sp` |
| prescale f_max_ok_ghz, judged top | 9, 7 | 9, 6 | 9, 9 | same |
| prescale ratio, duty | 4.000, 50.2 to 50.4% | 4.000, 50.3 to 50.5% | 4.000, 50.2 to 50.5% | same |

The prescaler also counts right at the frequencies above its corner's top that the bench runs, up to 9 GHz at
every corner, so it needs no change for the searches.

## Simulation rate

All runs are single-threaded ngspice. The rates below were taken with a 1 ps step limit. The benches now run
`rss.sp` at a two-hundredth of a DCO period and end 1 ns after the last reference edge, `code_reg.sp` and
`tspc_window.sp` at 1.25 ps, and `prescale.sp` one prescaler a run at 2 ps, each only as long as its
frequency needs, which takes 20 to 78% off each.

| Deck | Devices | CPU per simulated ns |
|---|---|---|
| `rss.sp` | about 300 | 9.3 s at tt (709 s for 76 ns), 10.6 s at slow (804 s) |
| `code_reg.sp` | 845 before the latches, 426 of them the register (370 now) | about 21 s at fast and fast-hot (383 s and 374 s for 18 ns) |
| `prescale.sp` | about 250, seven prescalers | about 5 s at tt (38 s for 7.1 ns) |
| `tspc_window.sp` | about 70, 48 short runs | 104 s in all at tt, 121 s at slow |

## What RSS does to a line

RSS moves the instant at which the code registers take a new code, so it can only spread a disturbance that is
tied to that instant. Suppose every register clock moves the ring's phase by a small step s, for example through
the clock's coupling into the ring or a supply dip. With the copy fixed, the steps come once a reference period and
the loop's integrator takes them back over the cycle, so the output phase carries a sawtooth of period 1/fref and a
line at 250 MHz of 20 log10(N fref s) dBc: -60 dBc for 0.25 ps at N = 16.

With RSS on, cycle k clocks the registers on copy m(k), m(k) T later, where T = 1/(N fref) is the DCO period. The
line at fref is the mean of the steps' phasors, so it keeps

    |(1/8) sum over m = 0..7 of exp(-j 2 pi m / N)| = |sin(8 pi / N) / (8 sin(pi / N))|

of its size, and the rest of the power moves into the PRBS's lines at fref ± k fref/127 and between them.

| N | Line kept | Reduction |
|---|---|---|
| 14 | 0.548 | 5.23 dB |
| 15 | 0.598 | 4.47 dB |
| 16 | 0.641 | 3.87 dB |
| 17 | 0.677 | 3.38 dB |
| 18 | 0.709 | 2.99 dB |

The PRBS gives copy 0 in 15 of its 127 states and every other copy in 16, which changes these by under 0.1 dB. A
disturbance tied to the reference edges (the detector's clock, the reference buffer, the divider's restart on `c0`)
happens at the same instant every cycle whatever copy is picked, so RSS leaves its line where it is.

Eight copies one DCO period apart therefore cannot give the 10 dB of the specification's stretch row at any N. The
copies would have to span the reference period evenly: N copies one DCO period apart sum to zero at every N, which
leaves only the PRBS's uneven counts and the copies' spacing errors. Sixteen copies one period apart do not fit in
a reference period at N = 14 or 15, so the copy count must follow N. That is later work.

`tests/model_spur.test` checks the model against this. A 0.25 ps step at every register clock at N = 16 must give
the sawtooth's line within 1 dB with RSS off and a reduction of 3.87 dB within 1 dB with RSS on, and the same step
at the reference's rising edge must keep its line within 1 dB. The test ran at 3.57 dB for the register clock.
