# DCO code registers

## Design

`code_reg` holds the 26 DCO code bits and loads them on `rm_clk`, the pulse that the RSS mux picks once per
reference cycle. Updates are spaced 2.0 to 6.0 ns apart at N = 14, and before the DCO runs there is no
`rm_clk` at all, so every bit must hold its level for an unbounded time with its clock low.

The bits come in two kinds of cell. The PVT and band bits (pvt0 .. pvt2, coarse0 .. coarse3) change only while
the logic's PVT and band searches run, and those count `clk_cnt` over windows many reference cycles long, so
the instant within a reference cycle at which such a bit reaches the DCO does not matter. These seven bits are
each a `code_latch`, a static latch that is open while `rm_clk` is high. The mid bits change at the handovers
in lock together with the fine code, so they stay edge-triggered with the row, column and dither bits. Each of
those 19 is a `code_dff`, the shared TSPC flop (`tspc_dff`, see `doc/rss.md`) with a static keeper on its
output node qb. A plain TSPC flop keeps qb only on its capacitance while the clock is low, and a qb that droops
far enough flips q. A flipped coarse bit moves the DCO by a band.

The block has 370 devices, 16 in each of the 19 flops, 8 in each of the seven latches and 10 in the clock tree.
With `code_dff` for all 26 bits it had 426. `rm_clk` enters a 6-fin inverter whose output `clock_b` drives four 8/6-fin inverters. Branch 0
clocks mid0 .. mid2, row0 and the latches' n pass gates, and branches 1 to 3 clock five flops each, 59 to 65
clock fins a branch over 6 µm of wire. `clock_b` also opens the latches' p pass gates, 14 fins, so it runs
10 µm along branch 0. The branches are 8/6 fins rather than 10/8 so that `clock_b` carries 70 fins of gate,
about what four 10/8-fin branches alone put on it. Each q drives its DCO code line directly.

| Port | Direction | Description |
|---|---|---|
| rm_clk | in | update clock from `rss_mux` |
| d0 .. d25 | in | next code, from the logic's output bank |
| q0 .. q25 | out | DCO code lines |
| vdd, vss | supply | |

The subcircuit line is `.subckt code_reg rm_clk d0 .. d25 q0 .. q25 vdd vss`, in `spice/code_reg.spice`.

| Bits | Field | Instances | Cell | Clock |
|---|---|---|---|---|
| 0 to 2 | pvt0 .. pvt2 | Xpvt0 .. Xpvt2 | `code_latch` | clock0, clock_b |
| 3 to 6 | coarse0 .. coarse3 | Xcoarse0 .. Xcoarse3 | `code_latch` | clock0, clock_b |
| 7 to 9 | mid0 .. mid2 | Xmid0 .. Xmid2 | `code_dff` | clock0 |
| 10 to 17 | row0 .. row7 | Xrow0 .. Xrow7 | `code_dff` | clock0 (row0), clock1 (row1 .. row5), clock2 (row6, row7) |
| 18 to 24 | col0 .. col6 | Xcol0 .. Xcol6 | `code_dff` | clock2 (col0 .. col2), clock3 (col3 .. col6) |
| 25 | dither | Xdither | `code_dff` | clock3 |

The qb node of bit k is the block's net `q_bk` in both cells.

## Latch

`code_latch` (`cells/code_latch.sch`, ports `d clk clk_b q qb vdd vss`) is a pass gate from d to its storage
node `store`, an inverter from `store` to qb with a weak inverter back, and an output inverter from qb to q.
All devices are lvt.

| Device | Fins, length | Role |
|---|---|---|
| NN1 | 1, 20 nm | n side of the pass gate, gate on the branch clock |
| NP1 | 2, 20 nm | p side of the pass gate, gate on `clock_b` |
| NP2, NN2 | 2 and 2, 20 nm | storage inverter from `store` to qb |
| NP3, NN3 | 1 and 1, 60 nm | feedback inverter from qb to `store` |
| NP4, NN4 | 4 and 3, 20 nm | output inverter from qb to q, as in `code_dff` |

The latch is open for the whole `rm_clk` pulse, not just at its rising edge. When `upd_clk` comes at the last
RSS copy, the output bank can change d during the pulse, and the latch then takes the new value one reference
cycle early. The searches cannot see that, since they count over many cycles. The p side opens and closes one
inverter ahead of the n side, because `clock_b` comes before the branches.

The write is a fight between d, through the open pass gate, and the feedback inverter, which still holds the old
level until qb flips. Writing a 1 is the hard case, since the p side has to beat the n feedback device. We sized
the cell on one latch outside the benches, with d from the output stage of an x2 cell (3/2 fins). With one fin on
each side of the pass gate and the feedback at 20 nm, a high d did not flip the latch at slow-cold at all. With
the feedback at 40 nm it flipped, but only because qb moved, and with qb held at the old level `store` stayed
21 mV short of the storage inverter's trip point. We gave the p side two fins and the feedback 60 nm. With qb
held, `store` then ends at least 119 mV past the trip point at tt, slow, fast, slow-cold and fast-hot, 169 mV
when writing a 1 at slow-cold and 119 mV when writing a 0 at fast (DC runs on the cell of commit afe93aa).

At fast-hot (FF, 0.665 V, 125 °C) the feedback 0.1 V off its rail carries 11 µA on the n side and 7.8 µA on the
p side, about 300 times the 27 nA that leaks through the closed pass gate with d against the bit. `store` stays
within 0.4 mV of its rail for as long as the supply is up, with or without `rm_clk`.

The output inverter is sized as in `code_dff`, because the pvt lines drive the PVT leg switches of all four
stages and coarse3 drives about 1,472 bank fins. The storage inverter has two fins on each side to move the
output inverter's 7 fins of gate.

## Flop

`code_dff` adds five devices, all 1-fin lvt at 20 nm, to the eleven of `tspc_dff`.

| Device | Role |
|---|---|
| NP8, NN8 | inverter from qb to qk, which drives only the two keeper gates |
| NP6, NP7 | keeper of a high qb: clk-gated at vdd, qk-gated at qb |
| NN7 | keeper of a low qb: qk-gated, from the foot node z of the qb pull-down to vss |

While the clock is low, b is precharged, so NN4 connects qb to z. A low qb is then held by NN4 and NN7, a high
one by NP6 and NP7, and the flop is static. Neither keeper fights a write. NP6 is off while the clock is high,
when the qb pull-down writes a low, and NN4 is off as soon as b falls to write a high. The keepers take qk and
not q because a coarse line swings more slowly than the `rm_clk` pulse lasts (see
`doc/notes/code-reg-keeper-feedback.md`). Each flop adds one clock fin (NP6), and its keeper gates add no load
to q.

## Start state

A transistor deck that starts with `uic` and `rm_clk` low sets these nodes (instance X of bit k, inside the
register instance). Every other node is driven once the supply is up.

| Cell | Node | Bit holds 1 | Bit holds 0 |
|---|---|---|---|
| `code_latch` | X.store | vdd | 0 |
| `code_latch` | q_bk | 0 | vdd |
| `code_latch` | the q line | vdd | 0 |
| `code_dff` | X.b | vdd | vdd |
| `code_dff` | q_bk | 0 | vdd |
| `code_dff` | X.qk | vdd | 0 |
| `code_dff` | X.z | 0 | vdd |
| `code_dff` | X.k | vdd | vdd |
| `code_dff` | the q line | vdd | 0 |

A latch needs both `store` and qb, because from `store` at 0 V the storage inverter would pull qb up against
a state of 1 before the weak feedback could raise `store`. A flop needs b, q_bk and qk. z, k and the q line
only save the first picoseconds of the run from charge sharing and from charging the code line's load. The
bench sets every node of the table. `::core::flop_conditions` in `scripts/core.tcl` sets `store` and qb of each
latch and b, qb and qk of each flop for the transistor loop deck, and the deck sets every code line to its
bit. It stops with an error when a cell's netlist lacks a node it sets or when the register does not hold each
of the 26 bits exactly once. The `loop` bench at tt on commit c4c44f9 started its calibration deck this way at
pvt 3, coarse 5 and mid 4, and ran it through its 10.4 ns with the DCO in place 0.45 fine LSB off its bench law,
where a wrong PVT or band bit would put it hundreds of LSB off. The run was stopped 3 ns into the loop deck that
follows.

## Bench

`benches/code_reg.sp` drives `rm_clk` from a PWL source through 300 Ω and two inverters (2 and 6/3 fins),
with 220 ps pulses, the narrowest that the mux gives at 4.5 GHz, at five edges 6, 2, 6 and 2 ns apart, the
longest and shortest update intervals at N = 14. Two data nets, each from a PWL source through 300 Ω and two
inverters (2 and 8 fins), change 0.6 ns after every edge, as the output bank does after `upd_clk`. Even bits
load 1 1 0 1 0 from a held 0 and odd bits the complement, so every bit holds each level over one 6 ns
interval, rises and falls, and keeps its value through one edge. After the fifth edge every d turns against its
bit and `rm_clk` stays low for 12 ns, twice the longest update interval, as before the ring starts.

The deck starts with `uic` and every cell in the start state above, because at slow-cold (ss, 0.665 V, -40 °C)
the operating point of the register with its loads has no solution (`doc/notes/crossings-code-reg-cold-start.md`).

Each q line carries 36 µm of wire (16 µm to the DCO and 20 µm across it) and the loads that it sees in the
DCO, built from the kit's devices and the DCO's own cells.

| Lines | Load |
|---|---|
| coarse0 .. 3, mid0 .. 2 | eight `cap_bank` cells, sources and drains of 23/46/92/184 and 4/8/16 fins at 40 nm per ring node |
| row0 .. 7 | the fine array as in `spice/dco.spice`: transmission-gate ends of 14 (row7: 7) `fine_unit` cells and one `cap_unit` |
| col0 .. 6 | transmission-gate gates of eight `fine_unit` cells and the 2-fin column inverter |
| dither | one `cap_unit` |
| pvt0 .. 2 | on each ring node, one n and one p switch gate of 2 x 4, 8 or 16 fins at 66 nm (see below) |

The eight ring nodes are pulse sources at 4 GHz with 40 ps edges, node k rising k/8 of a period after
node 0, as in the ring. The PVT loads stand for two n and two p legs per node and bit (4 stages x 8 switched
devices), each switch with its leg's fins at the legs' 66 nm and its gate on the line. This is heavier than
the stage now drawn in `cells/dco_stage.sch`, whose pvt lines see 96, 192 and 384 fins of nmos gate at 20 nm
plus a 2-fin inverter.

The bench prints `bits_loaded` = 26 when every bit is within 10% of supply of its level just before each
next edge and at the end of the time without `rm_clk`, and every measure was found. A latch that misses a write
leaves a wrong bit, and one whose `store` or qb never reaches its new rail leaves a missing measure, and either
way nothing is printed. The other figures are below.

| Figure | Meaning |
|---|---|
| clk_to_q_max_ps, clk_to_q_min_ps | `rm_clk` to q at half supply, over all changing bits and edges |
| clk_to_q_fine_max_ps | the same over row, column and dither bits |
| clock_tree_ps | `rm_clk` to the latest of the four clock branches |
| hold_droop_mv | q off its rail 20 ps before the edge that ends a 6 ns interval, worst bit and level |
| qb_droop_mv | qb off its rail at the same instant |
| hold_ripple_mv | largest excursion of q off its rail over the last 4 ns of a 6 ns interval |
| hold_disturb_mv | largest excursion of q within 300 ps of an edge at which it holds its value |
| latch_settle_ps | `rm_clk` to the later of `store` and qb within 10% of supply of their new rails, worst latch bit and edge |
| latch_write_margin_ps | from that instant to `clock_b` rising through half supply, which closes the p pass gate; least over latch bits and edges |
| absent_droop_mv | q off its rail at the end of the 12 ns without `rm_clk`, with d against every bit, worst bit |
| absent_qb_droop_mv | qb off its rail at the same instant |

## Results

Runs of `benches/code_reg.sp` on commit c4c44f9, on schematic netlists with wire loads (`wire_scale` = 1):
`signoff sim signoff/sear.toml code_reg --corner C` for tt, slow and fast, and
`signoff sim signoff/crossings.toml code_reg --corner C` for slow-cold and fast-hot at low supply.

| Figure | tt | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| bits_loaded | 26 | 26 | 26 | 26 | 26 |
| clk_to_q_max_ps (coarse3 falling) | 316.9 | 384.9 | 276.2 | 339.9 | 327.2 |
| clk_to_q_min_ps | 59.1 | 82.6 | 43.3 | 71.0 | 55.3 |
| clk_to_q_fine_max_ps | 76.6 | 106.1 | 56.8 | 90.7 | 72.0 |
| clock_tree_ps | 27.1 | 37.1 | 20.3 | 32.3 | 25.7 |
| hold_droop_mv | 6.03 | 3.15 | 8.83 | 6.84 | 3.91 |
| qb_droop_mv | 0.20 | 0.38 | 0.60 | 0.13 | 0.46 |
| hold_ripple_mv | 6.73 | 4.47 | 9.29 | 7.33 | 5.47 |
| hold_disturb_mv | 6.71 | 4.05 | 9.28 | 7.31 | 5.34 |
| latch_settle_ps | 52.0 | 66.4 | 42.7 | 62.8 | 49.2 |
| latch_write_margin_ps | 192.6 | 186.4 | 196.3 | 186.4 | 194.0 |
| absent_droop_mv | 5.81 | 3.08 | 8.64 | 6.90 | 4.38 |
| absent_qb_droop_mv | 0.22 | 0.39 | 0.27 | 0.24 | 0.51 |

Every latch has `store` and qb on their new rails within 67 ps of `rm_clk` at every corner, and so at least
186 ps before its pass gate closes. The droop at the end of the 12 ns without `rm_clk` is within 0.5 mV of that
at the end of a 6 ns interval, on q and on qb, so nothing drains away with time. What droop there is on q is the
ring's coupling through the bank capacitors, not a loss of charge, since qb stays within 0.6 mV of its rail at
every corner.

The same bench on the register of `code_dff` alone, commit a5fe3c9, with 250 ps pulses and no time without
`rm_clk`, gave these figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| clk_to_q_max_ps | 303.2 | 374.7 | 265.9 |
| clk_to_q_min_ps | 54.1 | 75.5 | 39.9 |
| clk_to_q_fine_max_ps | 71.6 | 98.8 | 53.7 |
| clock_tree_ps | 22.2 | 29.9 | 17.2 |
| hold_droop_mv | 6.03 | 3.15 | 8.83 |
| qb_droop_mv | 0.50 | 0.38 | 1.15 |

The clock tree is 3 to 7 ps slower, as `clock_b` now runs along the latches and opens their p pass gates. In a
run of the clock tree alone at slow outside the benches (commits a5fe3c9 and c4c44f9), `clock_b` took 18.8 ps
instead of 14.5 and the branches 18.4 instead of 15.9, and 10/8-fin branches gave the same tree within 0.4 ps.
The fine bits reach their lines 3 to 7 ps later for it, which the loop takes up, as the model bench measures the
registers' delay on the core in place. clk_to_q_max, coarse3 falling, is 10 to 14 ps later through the latch
than through the flop, and coarse3 still settles well within the 2 ns interval.

Two runs outside the benches bound the flop's design. The register built from `tspc_dff`, in the same deck at
fast-hot, ended a 6 ns interval with qb 173 mV off its rail, lost to leakage. With all eight ring nodes toggled in
phase at fast, which the ring cannot do, the coarse lines bounce by up to 0.4 V on every ring edge, yet every qb
stays within 6 mV of its rail and every bit keeps its value. coarse3 falls last because its bank devices are in
inversion while the line is high.
