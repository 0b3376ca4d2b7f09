# Bang-bang phase detector and reference buffer

## Design

The detector compares the divided clock with the reference once per reference cycle. A StrongARM latch,
clocked by the buffered reference, decides on the rising edge whether `fb` was already high. An SR latch
holds that decision through the low half of the reference, and a TSPC flop clocked by the inverted
reference registers it as `early_q` on the falling edge, 2 ns after the decision. The logic reads
`early_q` on the next rising reference edge, so every decision reaches the logic with a latency of exactly
one reference cycle, however long the latch took to resolve. Without the flop the logic would read the
latch on the edge that starts the next decision, where a small error resolves late and the latency
depends on the data (`doc/design_review.rst`, R6).

`early_q` = 1 means the feedback edge came before the reference edge (the DCO is ahead).

| Port | Direction | Description |
|---|---|---|
| ref | in | buffered reference from `ref_buf` |
| fb, fb_b | in | divider output and its complement |
| early_q | out | decision of the last rising reference edge, valid from the falling edge |
| vdd, vss | supply | |

The subcircuit line is `.subckt bbpd ref fb fb_b early_q vdd vss`, in `spice/bbpd.spice`.

| Instance | Cell | Devices | Function |
|---|---|---|---|
| Xin | bbpd_in_buf | 4 | one 3-fin inverter on each input, crossed so that `fb_b` drives the positive side |
| Xsa | strongarm | 12 | the latch (12-fin input pair, 8-fin tail), with a 1-fin always-on device between its internal nodes |
| Xsr | sr_latch | 12 | input inverters and a NOR latch |
| Xinv | bbpd_clk_inv | 2 | falling-edge clock for the flop |
| Xff | tspc_dff | 11 | output flop (shared cell) |

The block holds 41 devices. `ref_buf` (`.subckt ref_buf in out vdd vss`) is two inverters of 4 and 16 fins.
It drives the detector, the data input of the RSS chain's first flop and the logic's `clk_ref`.

Three details of the latch are not textbook and each fixes a failure seen in simulation:

- The latch integrates its inputs over a window whose centre lies about 8 ps after the reference crosses
  half supply. Without correction the loop would settle with `fb` 8 ps late. The input inverters delay
  both inputs by about one gate delay, which cancels most of that, and both delays move together over
  corners (see `doc/notes/bbpd-aperture-offset.md`).
- `fb` and `fb_b` swing rail to rail. When the losing input falls during regeneration, its side loses
  its only path to the tail and a plain StrongARM can stop between the rails. The 1-fin device with its
  gate at vdd keeps a path open (see `doc/notes/strongarm-stuck-output.md`).
- The latch outputs drive two identical inverters instead of the SR latch gates. The load that each latch
  output sees is then the same whatever the SR latch holds, which removed 0.6 ps of hysteresis
  (see `doc/notes/bbpd-hysteresis.md`).

## Bench

`benches/bbpd.tcl` drives the reference from a PWL source with 20 ps edges through 200 Ω and kit x1 and
x4 inverters into `ref_buf`, and loads the buffered reference with the detector, a TSPC flop data input
(the RSS chain), a 6-fin inverter (the logic clock) and 18 µm of wire. `fb` and `fb_b` are made as in the
divider: two `tspc_dff` flops on one DCO-phase clock retime a counter bit `a` (from a 3-fin inverter) and
its complement (from a 2-fin inverter on `a`), and each output carries 12 µm of wire. So the skew between
`fb` and `fb_b` comes from the flops themselves. The clock is a 4 GHz PWL source through 200 Ω and a 3-fin
and a 16-fin inverter. In each reference cycle its edges are aligned to the edge that launches `fb`, which
the test moves, and the cycles join 1 ns before each reference edge, where one clock period stretches or
shrinks by the change. `a` rises 150 ps before the launching edge and falls eight clock periods later.
`early_q` drives a 3-fin inverter and 4 µm of wire.

The time error is the half-supply crossing of `fb` rising minus that of `ref` rising, both at the
detector's ports. A first run finds the launching-edge offset that gives zero port error. The sweep is one run of
18 reference cycles at 250 MHz: a starting cycle, the 16 points (0.05, 0.1, 0.3, 1, 3, 10, 30 and 50 ps,
late and early, alternating so that every correct decision toggles `early_q`) and a last cycle whose rising
edge reads the final point. For each point the bench prints the measured error, the `fb`/`fb_b` crossing
skew, the latch resolve time (until its outputs differ by half supply), the decision, the value read at
the next rising edge, the flop delay after the falling edge, and the slack to the next rising edge.
The offset is the error at which the decision flips, found by bisection to 0.02 ps, once after a late and
once after an early decision; their difference is printed as hysteresis.

| Figure | Meaning |
|---|---|
| latency_cycles | 1 when every point is decided right and read at the next rising edge, else -1 |
| read_latency_cycles | 1 when every decision, right or wrong, is read at the next rising edge and not before its falling edge, with at least 100 ps to spare |
| wrong_decisions | points decided against the sign of their error |
| min_resolved_ps | least swept magnitude decided right in both signs, with every larger one |
| offset_ps | error at which the decision flips, mean of both starting decisions |
| hysteresis_ps | flip point after a late decision minus that after an early one |
| resolve_small_ps | latch resolve time at ±0.05 ps, the slower |
| flop_delay_ps, read_slack_ns | worst flop delay after the falling edge, least time from `early_q` settling to the read |
| fb_skew_ps | `fb_b` falling crossing minus `fb` rising crossing at the first point |

Run it with `tclsh benches/bbpd.tcl --corner tt` after `tclsh scripts/netlist.tcl`. Under signoff it takes
the corner, header and netlists from the `SIGNOFF_*` variables.

## Results

The table holds the figures of `signoff sim signoff/sear.toml bbpd --corner C` on schematic netlists with
wire loads (`wire_scale` = 1), one run per corner, no mismatch, recorded with commit 9010f72. The clean-clone
CI run of 52b5fcd read the same latency, min_resolved_ps and fb_skew_ps, offset_ps -0.054, -0.896 and 0.174 ps and
hysteresis_ps -0.001, 0.007 and 0.003 ps at tt, slow and fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| latency_cycles | -1 | -1 | -1 |
| read_latency_cycles | 1 | 1 | 1 |
| wrong_decisions | 1 (-0.003 ps) | 4 (-0.02 to -0.37 ps) | 2 (+0.006, +0.057 ps) |
| min_resolved_ps | 0.1 | 1 | 0.3 |
| offset_ps | -0.06 | -0.89 | 0.17 |
| hysteresis_ps | 0.007 | 0.002 | 0.013 |
| fb_skew_ps | 4.62 | 5.73 | 3.72 |
| resolve_small_ps | 48.8 | 47.8 | 29.4 |
| resolve time at ±50 ps (ps) | 11.8 | 15.9 | 8.9 |
| flop_delay_ps | 24.1 | 32.6 | 18.4 |
| read_slack_ns | 1.975 | 1.966 | 1.981 |
| rate_ns_per_cpu_min | 35.3 | 33.2 | 36.2 |

A run takes under 5 CPU minutes, most of it in the two bisections, which try a bracket of ±2 ps and then
±0.15 ps first and widen it only when its ends do not decide both ways.

With `--offset-only 1` the bench stops after one bisection, after a late decision, from a bracket of ±1 ps
down to 0.08 ps, and prints `offset_ps` and `fb_skew_ps` (at the probe nearest the flip point). Eight probes
take 1.1 to 1.4 CPU minutes. With a hysteresis under 0.02 ps the figure is within 0.05 ps of the mean of both
bisections. The `loop` benches of commit 6682fdf read -0.077, -0.916 and +0.167 ps at tt, slow and fast,
against -0.06, -0.89 and +0.17 ps in the table above, and the same skews. The `model`, `loop` and `step`
benches run it for their model's detector (`doc/loop.md`).

Every point is read with the same one-cycle latency at every corner. The points that are decided wrong
all lie between zero and the detector's offset, which is a fixed shift of the lock point and is part of the
static phase error. A decision right at 0.05 ps would need an offset under 0.05 ps, which neither the
compensation nor device mismatch allows. From the threshold sigma of the 12-fin input pair (12 mV) and the
3-fin input inverters, we estimate about 0.5 ps sigma of offset, most of it from the inverters, not yet simulated with `delvtrand`.

`fb_b` falls 3.7 to 5.7 ps after `fb` rises, one flop output stage later. The offset moves much less than
half of that skew. With the earlier drive from two ideal complementary sources, the offsets were 0.20, -0.26
and 0.30 ps, and delaying `fb_b` alone by 4.7 ps at tt moved the offset by only -0.17 ps (a run outside the
benches with that drive). The latch decides mostly on `inn`, the side that follows `fb`, so the offset
stays under 0.9 ps at every corner, not the 2.3 ps that half the skew would give.
