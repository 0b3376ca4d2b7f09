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
it low only the overlap capacitance is left. One fin adds about 45 aF on a node, about 0.7 MHz at 4 GHz for a single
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
each of the other nodes keeps the loads equal. The dummies take their low control from a tie-low inverter, as the bank
units take theirs from the code lines. With source and drain on the ground node itself, the device model left their
internal drain nodes without a defined conductance, and the transistor loop deck stopped (`doc/notes/loop-time-step.md`).

`dco_en` low turns on two 32-fin slvt switches (`cells/dco_hold.sch`) that pull ph0 low and ph4 high against stage 4,
which leaves the ring in one static state. When `dco_en` rises the switches release and stage 4 starts the oscillation
at once. Every node carries an identical idle pair, so the hold adds the same drain load to all phases.

The output buffer (`cells/out_buf.sch`) is four inverters of 8, 16, 32 and 64 fins at 40 nm, non-inverting. Its
input is the only load it puts on a ring node, and all eight phases get the same buffer, so the ring sees equal loads
whatever each buffer drives. The input stage sets the phase spacing under mismatch: the ring node's edge is slow
enough that a few mV of the inverter's switching point become picoseconds. At 2 fins and 20 nm (21 mV of threshold
sigma) the `phases` bench read 5.08 ps at slow against the 3 ps limit, and at 8 fins and 40 nm (7.5 mV) 2.12 ps
(`doc/phases.md`, `doc/notes/phases-buffer-mismatch.md`). The larger input costs about five mid steps of load.

## PVT bank

The unregulated ring runs at about 0.73 times its typical frequency at the slow corner and 1.26 to 1.32 times at
the fast one, so the capacitor banks alone can't hold 3.5 to 4.5 GHz at every corner. The PVT bank scales the
ring's drive instead. Every driver and every cross-coupled device of a stage is a fixed part plus three binary legs,
and each leg device has its own source switch, a pmos on `pvt_b<k>` or an nmos on `pvt<k>`. The cross-coupled legs
are half the driver legs beside them, so the pair's strength ratio is the same at every setting. A disabled leg
keeps its gate on the previous node and its drain on the output, so the legs change drive and not load, and the
band ratios are the same at every setting. The `dco` bench finds the period scale of each setting equal at the
two ends of the coarse range to within 0.6%. `spice/dco.spice` makes `pvt_b0..2` with three `code_inv` cells.

| Setting | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Legs on | none | 4 | 8 | 4, 8 | 16 | 4, 16 | 8, 16 | 4, 8, 16 |
| Step from the setting below, tt | | 1.201 | 1.168 | 1.145 | 1.126 | 1.113 | 1.101 | 1.093 |

The eight settings span 2.42:1 at typical. The calibration picks the setting that puts N × 250 MHz nearest the
middle of the coarse range, and the bench reports that setting, the target's place in the range and the fine LSB
there for N = 14, 16 and 18.

## Sizes

| Device | Model | l | nfin | Reason |
|---|---|---|---|---|
| stage drivers, fixed part | nmos_lvt, pmos_lvt | 40 nm | 16 | the weakest setting reaches 3.5 GHz near the middle of its coarse range at the fast corner |
| stage driver legs | nmos_lvt, pmos_lvt | 40 nm | 4, 8, 16 | a quarter of the fixed part and its doubles: steps of 1.20 at the weakest setting and 1.09 at the strongest, 2.4:1 in all |
| cross-coupled pair, fixed part | nmos_lvt, pmos_lvt | 40 nm | 8 | half the drivers; holds antiphase at every setting |
| cross-coupled legs | nmos_lvt, pmos_lvt | 40 nm | 2, 4, 8 | half the driver legs, so the ratio holds at every setting |
| leg source switches | nmos_lvt, pmos_lvt | 20 nm | twice the leg | a leg keeps about 80% of the drive of its fins |
| capacitor unit | pmos_lvt | 40 nm | 1 | fine LSB near 0.7 MHz at 4 GHz |
| transmission gates | nmos_lvt, pmos_lvt | 20 nm | 1 | only hold a unit's control node |
| column, enable and PVT inverters | lvt | 20 nm | 2 | |
| hold switches | nmos_slvt, pmos_slvt | 20 nm | 32 | overcome stage 4 while held |
| out_buf | lvt | 40 nm | 8, 16, 32, 64 | input offset for the phase spacing, then fanout 2 |

The ring devices are 40 nm (twice the minimum length). At 66 nm the legs' own gate and drain load held the
strongest setting to 4.9 GHz at typical, well short of the 6.3 GHz that 4.5 GHz at the slow corner needs
(`doc/notes/dco-pvt-channel-length.md`).

The DCO holds 616 devices: 224 in the stages, 56 in the coarse and mid banks, 280 in the 56 fine units with their
gates, 16 bare units (column 7, dither and dummies), 16 hold switches and 24 in the inverters, the dummies' tie-low included. The eight output
buffers hold 64. Ring nodes carry a 6 µm wire and the code lines (the PVT lines and their complements included) a
20 µm wire inside the block, on top of the 0.15 fF that every leaf net gets.

## Measured figures

Bench `dco` (`signoff sim signoff/sear.toml dco --corner X`), transistors, with the eight out_buf copies each driving
10 fF, code lines driven by PWL edges of 20 ps through 1 kΩ, `wire_scale = 1`, 4 ps maximum step. The first run
measures every setting at coarse 15 mid 7 fine 64 (the slowest code), at coarse 10 mid 2 fine 0 (the PVT search
probe; coarse 8 mid 4 fine 16 in the run of the table) and at coarse 0 mid 0 fine 0 (the fastest code), and starts the ring from `dco_en` at the weakest and the
strongest setting; the strongest setting's fastest code is read in the window that starts it. The second run
measures the 16 bands at the setting chosen for N = 16, from band 15 down with each band's two ends one after the
other (band 15's slowest and band 0's fastest code are that setting's range ends from the first run), and, for
each N, fine 0 and fine 64 at the band and mid step that the period law gives for N × 250 MHz. The N = 16 codes,
the mid step above and the supply runs below follow the N = 16 band, so that only the mid and fine lines or the
supply change between them. The fine LSB is that span over 64. The band handover offset is the period step from
one band to the next at mid 0, fine 0 and at mid 7, fine 64, less the step from mid 2 to mid 7 at fine 0 in the
N = 16 band, in fine LSB of period (`bandstep_lsb_n16`, `bandstep_low_lsb`, `bandstep_high_lsb`). Its row is from
`signoff sim` of the bench of commit ca634f0 at each corner.
The target's place is linear in frequency across the setting's coarse range, and it counts as inside when it lies
within the middle 70%. The figures are from the `.ci/run` on a clean clone of commit 48a3129.

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz (setting 0, slowest code) | 1.848 | 1.366 | 2.333 |
| f_high_ghz (setting 7, fastest code) | 7.433 | 5.420 | 9.796 |
| PVT ratio, setting 7 to 0 | 2.422 | 2.458 | 2.380 |
| PVT step at the weakest, strongest setting | 1.202, 1.092 | 1.205, 1.094 | 1.197, 1.090 |
| coarse range ratio, every setting | 1.66 to 1.67 | 1.60 to 1.62 | 1.76 to 1.77 |
| overlap_pct (bands at the N = 16 setting) | 36.8 | 36.8 | 36.9 |
| N = 14: setting, place in coarse range, band, mid | 2, 53%, 5, 3 | 5, 43%, 7, 2 | 0, 66%, 3, 4 |
| N = 16: setting, place in coarse range, band, mid | 3, 53%, 5, 4 | 6, 50%, 6, 1 | 1, 57%, 4, 5 |
| N = 18: setting, place in coarse range, band, mid | 4, 53%, 5, 4 | 7, 56%, 5, 1 | 2, 50%, 5, 4 |
| fine_lsb_n14_mhz | 0.615 | 0.550 | 0.734 |
| fine_lsb_n16_mhz | 0.696 | 0.652 | 0.802 |
| fine_lsb_n18_mhz | 0.783 | 0.754 | 0.882 |
| mid step at N = 16 (fine LSB) | 32.5 | 32.8 | 32.5 |
| band handover offset at N = 16, mean and range over the 30 pairs of adjacent band ends (fine LSB) | 24.2, 23.3 to 24.9 | 24.7, 23.5 to 25.9 | 23.9, 22.2 to 25.2 |
| f_probe_max_ghz | 5.492 | 5.264 | 6.963 |
| start from dco_en, weakest and strongest (periods to full swing) | 1.12, 1.25 | 1.12, 1.24 | 1.13, 1.25 |
| start_ok | 1 | 1 | 1 |
| dco_power_mw at the N = 16 code (4.00 GHz) | 0.70 | 0.58 | 0.89 |
| out_buf power, eight copies (mW) | 0.56 | 0.49 | 0.70 |
| bench CPU (min) | 6.3 | 5.9 | 6.6 |

`start_ok` is 1 when both starts reach full swing within 4 periods of the `dco_en` edge and both held windows, at the
weakest and the strongest setting, show no edge and under 5% of full swing.

Every N sits inside the middle 70% of its coarse range at all three corners, between 43% and 66%. The slow corner
uses the strongest setting for N = 18 and the fast corner the weakest for N = 14, each near the middle of the range,
so about one setting step is left at each end for the crossings. The fine LSB at N = 16 is -6% at slow and +15% at
fast against typical. The coarse range is wider at fast (1.77) because the capacitor device gains more against the
ring's own load there, and that is most of the fast corner's larger LSB.

The PVT search probe (GHz, coarse 8, mid 4, fine 16) at each setting:

| Setting | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.269 | 2.726 | 3.182 | 3.643 | 4.100 | 4.564 | 5.027 | 5.492 |
| slow | 1.659 | 1.998 | 2.338 | 2.683 | 3.023 | 3.372 | 3.721 | 4.072 |
| fast | 2.926 | 3.501 | 4.075 | 4.653 | 5.225 | 5.805 | 6.383 | 6.963 |

`f_probe_max_ghz` is the larger of the probe at setting 7 and the band search's top probe (coarse 0, mid 4, fine
16) at the setting chosen for N = 18, and the prescaler and the count logic must count it. The probe code sits at
about 35% of the coarse range in frequency, below the middle that the setting choice aims at. A search that takes
the setting whose probe is nearest N × 250 MHz picks one setting stronger for N = 16 and 18 at typical, which puts
the target near 25% of the range, still inside the middle 70%.

Without mismatch the eight phases were evenly spaced to within 0.01 ps with the earlier 66 nm ring; the 40 nm ring's
mismatch spread is the `phases` bench's. Every adjacent band pair is in `doc/notes/dco-band-overlap.md`, and the
crossings in `doc/crossings.md`.

The windows sized by the rule under "Simulation" (commit 89f428e) moved the figures above by little: `overlap_pct`
36.90, 36.80 and 36.90% at tt, slow and fast, the fine LSB at N = 16 0.693, 0.650 and 0.807 MHz, and the fine LSB
at N = 18 by 0.9% at most (0.776, 0.761 and 0.875 MHz). The fine span at N = 18 is read just after a PVT change,
and the ring's period still settles by a few hundredths of a ps over that window, about 1% of the 2.5 ps span, so
the window's length moves that LSB by up to that much.

With every wire load doubled (`-D wire_scale=2`, commit 89f428e) the bench printed `f_low_ghz` 1.719, 1.259 and
2.199 GHz, `f_high_ghz` 6.632, 4.780 and 8.872 GHz and `overlap_pct` 36.81, 36.74 and 36.85% at tt, slow and
fast. At slow the calibration then uses the strongest setting for N = 16 and 18, and N = 18 sits at 83% of its
coarse range, inside the middle 70% by 1.5 points (`doc/notes/wire2-dco-slow-probe.md`).

### Supply sensitivity

A ring's frequency follows its supply, so a supply ripple at 250 MHz frequency-modulates the output and puts
sidebands at the reference offset. The bench runs the N = 16 code twice more, at the corner's supply less and
plus 5 mV, with every supply of the deck moved together (ring, banks, code lines and buffers), since the core
has one supply; the two windows follow the N = 16 code in the second run, each supply stepping at its window's
start with the code lines' 20 ps edge. The sensitivity K is the difference of the two frequencies over 10 mV. By narrow-band FM a
ripple of amplitude A at fm = 250 MHz deviates the frequency by K·A, the modulation index is K·A/fm, and each
sideband is 20 log10(K·A / (2 fm)) dBc, so the ripple that brings the reference spur to -35 dBc is
A = 2 · 10^(-35/20) · fm / K (`dco::ripple_for_spur`). These figures gate no row. From
`signoff sim signoff/sear.toml dco --corner X` of commit 89f428e, transistors, `wire_scale` = 1:

| Figure | tt | slow | fast |
|---|---|---|---|
| supply | 0.700 V | 0.665 V | 0.735 V |
| N = 16 code at the supply less and plus 5 mV (GHz) | 3.9712, 4.0245 | 3.9666, 4.0304 | 3.9784, 4.0153 |
| supply_sensitivity_mhz_per_mv | 5.34 | 6.39 | 3.68 |
| ripple_35dbc_mv (250 MHz ripple for a -35 dBc spur) | 1.67 | 1.39 | 2.42 |

For the reference spur to stay under -35 dBc from the supply alone, the supply's 250 MHz content must stay under
1.39 mV in amplitude at the slow corner. With every wire load doubled the slow corner reads 6.62 MHz/mV and 1.34 mV.

## Simulation

`scripts/dco.tcl` (package `dco`) writes one deck for a list of codes and steps the code lines window by window through
PWL sources behind the register's output resistance. A code is a dict of pvt, coarse, mid, fine and dither, and may
carry `enable 0` to hold the ring for its window, and `supply V` to run its window at a supply of its own. Each
window has its own length and settling time. A window that changes a PVT bit or coarse3, the heaviest code lines,
settles for 0.45 ns and any other for 0.25 ns (`dco::settles`), and is then measured from the rising zero
crossings of ph0 - ph4, with its power from the DCO's own supply over the same whole periods. The `dco` bench
gives two more settling times: 0.15 ns where only the mid, fine and dither lines or the supply change, and 0.7 ns
where the setting changes or coarse3 turns on. In long windows after such changes (tt and slow, 4 ps step) the
period settled within 0.02 ps by 0.11 to 0.2 ns after a mid and fine change, by 0.25 to 0.4 ns after one of
coarse0 to coarse2 or coarse3 turning off, and by 0.5 to 0.8 ns after a change of setting or coarse3 turning on,
where 0.45 ns still left 0.25 to 1.2 ps; the settling of the coarse3 line through 1 kΩ is about 110 ps.
A window that releases the ring also gives the periods from the `dco_en` edge to the end of the first cycle
of full swing (90% of twice the supply in ph0 - ph4). The run starts from the held state with `uic`
(`doc/notes/dco-held-operating-point.md`). The deck's supplies and code-line levels are the corner's `vdd`, or
the voltage given as `-supply`, or a code's own supply, to which every supply and every high code line steps at
the start of its window.

Each measured window holds at least 2.5 periods of the slowest frequency expected in it, times the wire scale
(`SIGNOFF_WIRE_SCALE`, 1 when unset), rounded up to a whole ps (`dco::window_length`). At 2.5 periods a window
holds two rising edges wherever they fall. The expected frequency (`dco::expected_frequency`) takes the period
linear in the fine units switched on between the ends of the code's coarse range, less 5%, or less the margin
given; the `dco` bench gives 2%. The setting sweep of `benches/loop.tcl` takes those ends from the slow corner
(this bench at slow, commit c8e4820), the slowest corner and crossing. The first run of this bench takes them
from the ranges stored for the corner it runs at (`dco::corner_ranges`: this bench at tt, slow and fast, commit
e90204d), and from the slow corner's at any other corner or crossing; the second run takes them from the ranges
the first run measured at the same corner. A code carries its expected frequency, and the schedule refuses a
window shorter than the rule before anything is simulated. A window that still shows fewer than two edges fails
the bench with its edge times and the swing of ph0 - ph4 (`doc/notes/wire2-dco-slow-probe.md`), and a window
whose code carries its expected frequency fails it when it holds fewer than 2.5 periods of the frequency measured
there, so a corner slower than the ranges it was sized from stops the bench rather than measuring on fewer
edges. The held windows keep 0.3 ns. In the runs of commit 89f428e the least window held 2.63 periods at
`wire_scale` = 1 and 4.64 at 2, and with the ranges of each corner and the 2% margin 2.55 at tt, slow and fast.

`dco::fit` gives the least-squares period law T = t0 + tc·coarse + tm·mid + tf·fine + td·dither for the behavioural
model, over points of one PVT setting, and refuses points of mixed settings. `dco::pvt_scale` gives each setting's
period scale against a reference setting from the same codes, with the largest departure of one code from that
scale (0.06% to 0.6% over the coarse range in the bench). `bands::nearest_setting` and `bands::code_for` make the
calibration's choice for each N from the measured ends of each setting's coarse range. The period is linear in the
fine units switched on (a band step is 184 units, a mid step 32), which puts the fine code for N × 250 MHz within
18 to 44 of the measured span.

With KLU the DCO with its buffers (680 devices) runs at 11 to 13 ns of simulated time per CPU minute with a 4 ps
maximum step (tt, one thread), nearly all of it in device evaluation at about four Newton iterations a time
point, which looser tolerances do not change; a run costs its simulated time. The bench's two runs simulate 66.2,
71.9 and 63.3 ns at tt, slow and fast and report ngspice's own CPU time: 20.4 ns of settling, 0.6 ns of lead-in,
0.6 ns of held windows, and measured windows of 44.6, 50.3 and 41.7 ns, which at exactly the rule's 2.5 periods
of the frequency measured would still take 43.7, 49.3 and 40.9 ns. Before (commit e90204d) the bench ran the supply runs as two decks of their own, sized
the first run's windows from the slow corner at every corner, read band 15's slow and band 0's fast end and the
strongest setting's fastest code twice, and settled every window at least 0.25 ns, for 78.1, 77.6 and 79.0 ns,
and its Tcl read every window from the whole waveform, about 10 s a run. On a host shared with other runs (load
7 to 21 on 8 cores) it printed 8.72, 8.91 and 9.22 CPU minutes at tt, slow and fast before and 7.18, 7.48 to 8.27 and
7.67 to 9.00 after, the spread of two runs of the same decks coming from the load. On one quiet host
the bench printed 3.65 and 3.52 CPU minutes at tt and slow before the window rule (commit c8e4820) and 3.69 and
3.65 after it (89f428e), 1% and 4% more with the supply runs. The sparse default solver spent 60% of its time in
factoring and ran three times slower. A 4 ps step reads frequencies 0.1 to 0.2% lower than 2 ps at typical.
