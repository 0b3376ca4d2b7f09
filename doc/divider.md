# Feedback divider

## Design

The divider counts N = 4P + S periods of a buffered DCO phase for every rising edge of `fb`. A TSPC 4/5
dual-modulus prescaler (`dm45`) divides `clk` by 4 or 5, a 2-bit counter (`div_ctl`) clocked by the
prescaler output counts P prescaler cycles and asks for S of them to be 5 long, and two flops retime the
counter's top bit onto `clk` to make `fb` and `fb_b`. A fourth flop samples `restart` on `c0`. The block
is `spice/divider.spice`, and every flop outside `dm45` and `div_ctl` is the shared `tspc_dff`.

| Port | Direction | Description |
|---|---|---|
| clk | in | buffered DCO phase (`ph_d`) |
| c0 | in | reference retimed onto the DCO clock by the first RSS flop |
| restart | in | high holds the divider, sampled on the rising edge of `c0` |
| p4 | in | P = 4 when high, 3 when low |
| s0, s1 | in | S = 2 s1 + s0 |
| fb, fb_b | out | divided clock and its complement, to the detector |
| vdd, vss | supply | |

The subcircuit line is `.subckt divider clk c0 restart p4 s0 s1 fb fb_b vdd vss`.

| N | p4 | s1 | s0 | P | S | counter states with a 5-cycle prescaler period |
|---|---|---|---|---|---|---|
| 14 | 0 | 1 | 0 | 3 | 2 | 00, 10 |
| 15 | 0 | 1 | 1 | 3 | 3 | 00, 10, 11 |
| 16 | 1 | 0 | 0 | 4 | 0 | none |
| 17 | 1 | 0 | 1 | 4 | 1 | 11 |
| 18 | 1 | 1 | 0 | 4 | 2 | 00, 10 |

| Instance | Cell | Devices | Function |
|---|---|---|---|
| Xprescaler | dm45 | 37 | TSPC 4/5 prescaler with the restart hold |
| Xcounter | div_ctl | 38 | 2-bit counter with restart set, modulus gate, `a_b` inverter |
| Xretime, Xretime_b | tspc_dff | 22 | `fb` and `fb_b` |
| Xrestart | tspc_dff | 11 | `hold` = `restart` sampled on `c0` |
| total | | 108 | |

All devices are LVT at 20 nm. Each device's size and its reason stand beside it in the schematic.

### Prescaler

Three TSPC flops F1, F2 and F3 hold the state (q1 q2 q3), with d2 = q1, d3 = q2 and
d1 = hold + !(q2 + mc q3). The gate is merged into the first stage of F1 and takes the flops' own
`q2_b` and `q3_b` nodes, so the only one-cycle path is F2 through the F1 first stage. The prescaler
steps 100, 110, 011, 001 and back to 100 when the modulus control `mc` is low. When `mc` is high the
extra state 000 follows 001. `mc` is read at exactly one edge, the one that leaves 001, because in every
other state q2 or a low q3 decides d1 alone. `q1` rises at the edge that enters 100 and clocks the counter.

### Counter and modulus control

The counter holds bits a and bn (b = !bn) in two TSPC flops clocked by `q1`, with a' = bn and
bn' = !(a (p4 + bn)). It steps through 00, 10, 11 and back to 00 when p4 is low, and through 00, 10, 11,
01 when p4 is high. The modulus gate is mc = s1 !b + s0 a b, so states 00 and 10 are 5 cycles long when
s1 is high and state 11 when s0 is high. This sets S of the P prescaler cycles to 5 for every row of the
table above, which is all that N = 4P + S needs. The order of the long cycles within the count does not
matter.

The modulus control changes at the `q1` edge that starts a prescaler cycle, and the prescaler reads it at
the edge that leaves 001, three `clk` periods later. The counter and the gate therefore have three
periods to settle, not one, so `mc` would have to be several hundred picoseconds late before the
prescaler stayed at 4. At the slow corner at 4.5 GHz, `mc_b` settles 55 ps after the `clk`
edge and is read 667 ps after it (the run is listed under Results).

### Outputs

`fb` is counter bit a retimed on `clk`, and `fb_b` is its complement retimed by an identical flop, so
both edges come from the same `clk` edge through the same cell. Bit a is high for the counter states 10
and 11, so `fb` rises once per count and its duty cycle is 50% at N = 16 and 18, and about 53% to 67% for
the other ratios. The detector uses only the rising edge. `a` settles 39 ps after the `clk` edge at the slow
corner at 4.5 GHz, and the retiming flops take it 222 ps later.

### Restart

`hold` is `restart` sampled on the rising edge of `c0`. While `hold` is high, F1's first stage forces
d1 = 1, so the prescaler stops in 111 with `q1` high, and one NMOS on the second-stage node of each
counter flop sets the counter to 10. Because `q1` stays high, the precharge devices of the counter flops
are off and nothing fights the set devices. `fb` is high and `fb_b` low while the divider is held.

When a `c0` edge finds `restart` low, `hold` falls and the next `clk` edge moves the prescaler from 111
to 011. That is the third state of the prescaler cycle that belongs to counter state 10, so the count
continues as if `a` had risen two `clk` periods earlier, and `a` next rises N - 2 periods after that
edge. The retiming flop adds one period. Counting the first `clk` rising edge after the `c0` edge as
edge 1, `fb` rises t_div after `clk` edge N. This lines `fb` up with the reference edge that follows the
restart within one DCO period. In the core `c0` is launched by `ph_s`, a quarter period after `ph_d`, so
`hold` has three quarters of a period less the `c0` flop and `hold` delays to reach F1. At the slow
corner at 4.5 GHz `hold` falls 23 ps after `c0`, and the first `clk` edge comes 146 ps after `c0`.

`restart` itself must be stable around the rising edges of `c0`. The logic should launch it from the
falling edge of the reference clock, 2 ns away from any `c0` edge.

## Bench

`benches/divider.sp` runs one lane for each N, one after another in the same deck, with `clk` at N x 250 MHz.
A lane drives `clk` from a behavioural trapezoid source through 200 ohm and a 3-fin and a 6-fin inverter, and
makes `c0` with a
`tspc_dff` on a second clock that lags `clk` by a quarter period, as `ph_s` lags `ph_d` in the core.
The reference reaches that flop half a period away from its clock edges, through its own resistor and
inverters. `fb` and `fb_b` each carry a 6-fin gate and 12 um of wire, and `c0` carries the next chain
flop's input and 12 um. `restart` comes from a 1 kohm source and two inverters. It is high at the first
`c0` edge and low before the second. Each run lasts 23 ns, and its first reference cycle, which only sets hold,
is 2 ns long. The clock sources are behavioural so that they set no breakpoints, after each of which ngspice
restarts with a tenth of the distance to the next.

The ratio is the number of `clk` rising edges between consecutive rising edges of `fb`, taken over the
four intervals after the first `fb` edge. A lane reports its N only when all four agree, and
`divide_ok = 1` only when every lane reports its own N and the run reached its stop time. t_div is
the delay from the last `clk` edge to `fb`, both at vdd/2. The restart figure is the delay from the
`c0` edge that found `restart` low to the first `fb` edge, the duty cycle runs from that `fb` edge to
the next falling one, and the power is the divider's own supply current over two `fb` periods.
`tests/divider_bench.test` runs the bench with a digital divide-by-16 and with an `fb` that never moves
in place of the divider, and checks that the first reads 16 in every lane with a 25% duty cycle and the
second fails every lane.

## Results

The table was recorded with commit fb93e67 from `benches/divider.sp`, when its five lanes still ran side by side
in one deck, on the schematic netlists of `dm45`, `div_ctl` and `tspc_dff` with the corner's models, supply and
temperature and `wire_scale = 1`. Every lane divided by its own N over all four intervals at every corner, so
`divide_ok = 1` at tt, slow and fast. No document records the lane figures of the bench as it runs now, one lane a
run since commit 932da93. That commit gives the largest moves as within the old step's own error against a 0.25 ps
run, and the bench keeps `divide_ok = 1` (row `divider_ratios`) at tt, slow and fast in the clean-clone CI run of
ac6cf3c, and with the wires doubled in the run of 289f2a7 (`doc/wire-doubling.md`).

| Corner | N | Ratio | t_div (ps) | fb duty (%) | c0 to first fb (ns) | c0 to first fb (clk periods) | fb_b fall after fb rise (ps) |
|---|---|---|---|---|---|---|---|
| tt | 14 | 14 | 16.5 | 64.4 | 3.930 | 13.755 | 5.0 |
| tt | 15 | 15 | 16.4 | 66.8 | 3.935 | 14.755 | 5.1 |
| tt | 16 | 16 | 16.5 | 50.1 | 3.939 | 15.755 | 5.0 |
| tt | 17 | 17 | 16.4 | 53.1 | 3.943 | 16.755 | 5.1 |
| tt | 18 | 18 | 16.3 | 50.1 | 3.946 | 17.756 | 5.0 |
| slow | 14 | 14 | 22.5 | 64.4 | 3.930 | 13.755 | 6.4 |
| slow | 15 | 15 | 22.5 | 66.8 | 3.935 | 14.755 | 6.5 |
| slow | 16 | 16 | 22.5 | 50.2 | 3.939 | 15.756 | 6.4 |
| slow | 17 | 17 | 22.5 | 53.1 | 3.943 | 16.756 | 6.4 |
| slow | 18 | 18 | 22.3 | 50.2 | 3.946 | 17.756 | 6.4 |
| fast | 14 | 14 | 12.2 | 64.4 | 3.930 | 13.754 | 4.1 |
| fast | 15 | 15 | 12.3 | 66.8 | 3.935 | 14.755 | 4.1 |
| fast | 16 | 16 | 12.3 | 50.1 | 3.939 | 15.754 | 4.0 |
| fast | 17 | 17 | 12.2 | 53.0 | 3.942 | 16.755 | 4.1 |
| fast | 18 | 18 | 12.1 | 50.1 | 3.946 | 17.754 | 4.1 |

The delay from `c0` to the first `fb` edge is N - 0.245 periods at every corner and N. In this bench
`c0` comes a quarter period plus one flop delay after a `clk` edge, and `fb` rises t_div after the N-th
`clk` edge that follows it, as designed.

The divider draws 9.9 to 11.8 uW from its own supply at typical and 11.4 to 13.6 uW at fast, rising
with N from 14 to 18. This leaves out the charge of the `clk` input, which the phase buffer supplies.

With every wire load doubled (`wire_scale = 2`) at the slow corner, recorded with commit 538a40d, all five lanes
still divided correctly. t_div grew to 34.1 to 34.3 ps, `fb_b` fell 9.7 to 9.8 ps after `fb` rose, and the first
`fb` edge came N - 0.253 periods after `c0`.

The timing margins quoted in the design sections come from a single-lane copy of the bench of fb93e67 at the slow
corner and N = 18 with the internal nodes written out. The same single-lane copy with `clk` at 7 GHz and at 9 GHz
still divided by 18 at the slow corner, so the prescaler has about twice the speed it needs.

The five lanes once ran side by side in one simulation, and each then took the short steps of all the others'
edges: 564 s and 642 s of CPU at typical for 25 ns. One lane a run, with the step ceiling at a two-hundredth of a
clock period (1.1 to 1.4 ps), the bench of 932da93 took 3.5 CPU minutes at tt and 4.0 at fast on the shared
machine, and t_div moved by under 0.1 ps against a run at 0.25 ps. A single lane on its own (108 divider devices
and 26 bench devices, tt, N = 16) ran at 23 and 33 ns per CPU minute in two runs recorded with 538a40d, which is
the figure to use for the divider inside the transistor loop.

At the four crossings of `doc/crossings.md` (`make crossings` on 9580967: slow-cold, fast-hot at low supply, and
the capacitors 10% against the process) every lane divided by its own N, with t_div of 12.2 to 22.6 ps.

## Open items

- `fb_b` falls 4 to 6.5 ps after `fb` rises, because the flop's q falls one stage later than it rises.
  The `bbpd` bench drives the detector through two flops as the divider does, so its offset holds the
  skew's effect, which is far less than half the skew (`doc/bbpd.md`), and every model run takes that
  offset (`doc/model.md`).
- The first `fb` edge after a restart is exact only when `hold` reaches F1 before the first `clk` edge
  after `c0`. With `ph_s` a quarter period behind `ph_d` that leaves about 120 ps at the slow corner. If
  the core's phases are changed so that `c0` comes just before a `clk` edge, the first `fb` edge will
  come one period later.
- No mismatch run has been made on this block.
- `tests/divider_bench.test` checks the bench's measurement with a digital stand-in for the divider,
  which still needs the transistor clock chains, so it takes a few minutes.
