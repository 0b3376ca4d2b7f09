# DCO and output buffer

## Design

The DCO is a ring of four differential stages. Each stage (`cells/dco_stage.sch`) has two driving inverters, one for
each side, and a cross-coupled pair between its outputs that holds them in antiphase. The ring is crossed at its end,
which gives the odd inversion, and each stage delays by T/8, so the eight nodes are eight phases 45 degrees apart.
`spice/dco.spice` wires the stages, the banks and the decode.

| Stage | Inputs (a, ab) | Outputs (y, yb) |
|---|---|---|
| 1 | ph0, ph4 | ph5, ph1 |
| 2 | ph5, ph1 | ph2, ph6 |
| 3 | ph2, ph6 | ph7, ph3 |
| 4 | ph7, ph3 | ph4, ph0 |

Every capacitor in the three banks is the same device, a pmos_lvt gate capacitor with l = 40 nm, its gate on the ring
node and its source and drain on the control line. With the line high the channel inverts over most of the swing; with
it low only the overlap capacitance is left. One fin adds about 45 aF on a node, about 0.75 MHz at 4 GHz for a single
unit, and the corners move all banks together because they share the device.

| Bank | Per node | Code |
|---|---|---|
| coarse | 23, 46, 92 and 184 fins | coarse0..3, 16 bands, a band step is 23 of the 36 mid and fine fins of a node |
| mid | 4, 8 and 16 fins | mid0..2, a mid step is four fine units on every node |
| fine | eight 1-fin units | row0..7, col0..6, 64 unary units |
| dither | one 1-fin unit on ph7 | dither |

The fine units are in eight rows of eight columns. Column c of every row is on the same node, in the order ph0, ph4,
ph2, ph6, ph1, ph5, ph3, ph7, so a full row loads all eight nodes equally and a partial row loads whole differential
pairs first. Each unit in columns 0 to 6 (`cells/fine_unit.sch`) drives its capacitor through two transmission gates
that pass row[r-1] while col[c] is high and row[r] while it is low. Since the logic always sends a thermometer row code
(row[r] high implies row[r-1] high), this is `row[r] | (row[r-1] & col[c])` with row[-1] tied high. Column 7 is a bare
unit (`cells/cap_unit.sch`) on row[r]. Fine code F = 8R + C turns on exactly F units, which `tests/dco.test` checks for
every code from 0 to 64. ph7 never takes a unit of a partial row, so the dither unit sits there, and an off dummy unit on
each of the other nodes keeps the loads equal.

`dco_en` low turns on two 32-fin slvt switches (`cells/dco_hold.sch`) that pull ph0 low and ph4 high against stage 4,
which leaves the ring in one static state. When `dco_en` rises the switches release and stage 4 starts the oscillation
at once. Every node carries an identical idle pair, so the hold adds the same drain load to all phases.

The output buffer (`cells/out_buf.sch`) is four inverters of 2, 4, 8 and 16 fins at 20 nm, non-inverting. Its 2-fin
input is the only load it puts on a ring node, and all eight phases get the same buffer, so the ring sees equal loads
whatever each buffer drives.

## Sizes

| Device | Model | l | nfin | Reason |
|---|---|---|---|---|
| stage drivers | nmos_lvt, pmos_lvt | 66 nm | 32 | top band near 5.2 GHz at typical; the long channel lowers flicker and mismatch |
| cross-coupled pair | nmos_lvt, pmos_lvt | 66 nm | 12 | holds antiphase without stalling the drivers |
| capacitor unit | pmos_lvt | 40 nm | 1 | fine LSB near 0.8 MHz at 4 GHz |
| transmission gates | nmos_lvt, pmos_lvt | 20 nm | 1 | only hold a unit's control node |
| column and enable inverters | lvt | 20 nm | 2 | |
| hold switches | nmos_slvt, pmos_slvt | 20 nm | 32 | overcome stage 4 while held |
| out_buf | lvt | 20 nm | 2, 4, 8, 16 | light ring load, fanout 2 up to the 10 fF clk_out |

The DCO holds 416 devices: 32 in the stages, 56 in the coarse and mid banks, 280 in the 56 fine units with their
gates, 16 bare units (column 7, dither and dummies), 16 hold switches and 16 in the inverters. The eight output buffers
hold 64. Ring nodes carry a 6 µm wire and the code lines a 20 µm wire inside the block, on top of the 0.15 fF that
every leaf net gets.

## Measured figures

Bench `dco` (`tclsh benches/dco.tcl`), transistors, with the eight out_buf copies each driving 10 fF, code lines driven
by PWL edges of 20 ps through 1 kΩ, `wire_scale = 1`, 4 ps maximum step. The runs were started directly with a header
like signoff's. Fine LSB, mid step and power are taken in the band whose middle is nearest 4 GHz, at mid 3; fine LSB
is the fine span from code 0 to 64 over 64, and the mid step is mid 3 to mid 4 at fine 0.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 2.989 | 2.173 | 3.881 |
| f_high_ghz | 5.230 | 3.699 | 7.193 |
| overlap_pct | 37.0 | 37.0 | 36.9 |
| band nearest 4 GHz (coarse, GHz at fine 32) | 6, 4.012 | 0, 3.593 | 15, 3.977 |
| fine_lsb_mhz | 0.751 | 0.800 | 0.608 |
| fine_span_mhz | 48.1 | 51.2 | 38.9 |
| mid_step_mhz | 24.4 | 26.0 | 19.7 |
| dco_power_mw | 0.61 | 0.37 | 1.07 |
| out_buf power, eight copies (mW) | 0.25 | 0.21 | 0.26 |
| bench CPU (min) | 4.4 | 4.3 | 5.1 |

Without mismatch the eight phases are evenly spaced to within 0.01 ps at typical (coarse 6, mid 3, fine 0, 4.04 GHz,
2 ps step); the mismatch spread is the `phases` bench's. Every adjacent pair and the band ends are in `doc/notes/dco-band-overlap.md`. The range row is met at typical but not
at `slow` or `fast`, as `doc/notes/dco-corner-coverage.md` explains. The power is a quarter of the plan's 2.5 mW,
because the fine LSB fixes the node capacitance near 30 fF at 4 GHz. The crossings (slow and cold, fast and hot at low
supply) and `wire_scale = 2` have not been run.

## Simulation

`scripts/dco.tcl` (package `dco`) writes one deck for a list of codes and steps the code lines window by window through
PWL sources behind the register's output resistance. Each window is measured after 0.25 to 0.3 ns of settling, from the
rising zero crossings of ph0 - ph4, and its power from the DCO's own supply over the same whole periods. `dco::fit` gives
the least-squares period law T = t0 + tc·coarse + tm·mid + tf·fine + td·dither for the behavioural model.

With KLU the DCO with its buffers runs at about 10 ns of simulated time per CPU minute with a 4 ps maximum step and about
5.6 ns per minute with 2 ps (tt, one thread, operating point included). The sparse default solver spent 60% of its time
in factoring and ran three times slower. A 4 ps step reads frequencies 0.1 to 0.2% lower than 2 ps at typical.
