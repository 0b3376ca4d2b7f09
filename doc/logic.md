# Loop logic

`sear_ctrl` (rtl/sear_ctrl.sv) is the digital half of the loop. After reset it starts the DCO, calibrates it by
three counted binary searches (PVT setting, band and mid code), restarts the divider and acquires phase with a
bang-bang filter whose gains step down by halves. It then tracks at the final gear, declares and drops lock, and
hands the fine code over to the mid bank before it reaches an end. Most of it runs on `clk_ref`. The frequency
counter and the reference watchdog run on `clk_cnt` (the DCO divided by 4), and the output bank that drives the
code registers and the RSS mux runs on `upd_clk`. A register block on `clk_ref` controls and observes it all.

| File | Content |
|---|---|
| rtl/sear_ctrl.sv | reset synchroniser, register block, sequencer, gears, lock detection, divider control, output bank |
| rtl/sear_counter.sv | Gray counter and watchdog on `clk_cnt`, their synchronisers into `clk_ref` |
| rtl/sear_filter.sv | integrator and code with gains up to 16 LSB, clamps, mid handover |
| rtl/sear_sigma_delta.sv | first-order sigma-delta on the three fractional bits below the fine code |
| rtl/sear_prbs.sv | x^7 + x^6 + 1 PRBS stepped three times a cycle |

## Sequence

With CTRL.enable set (the reset value), SEAR runs the sequence below by itself after reset. The state number is
the one read in STATUS and written to the co-simulation state file.

| State | Name | What happens | Length |
|---|---|---|---|
| 0 | idle | DCO held (`dco_en` low), code at the first PVT probe | while CTRL.enable is 0 |
| 1 | start | `dco_en` rises | 1 cycle |
| 2 | PVT search | 3 binary steps on `pvt` at band 10, mid 2, fine 0 | 3 × (4 + 16) cycles |
| 3 | band search | 4 binary steps on `coarse` at mid 1, fine 6 | 4 × (4 + 48) cycles |
| 4 | mid search | 3 binary steps on `mid` at fine 10 | 3 × (4 + 128) cycles |
| 5 | reach check | one count at the band's far end, only when the mid search ends at mid 0 or 7 | 4 + 64 cycles |
| 6 | divider restart | integrator to fine 32, divider released | 2 cycles |
| 7 | acquisition | bang-bang filter, gears from Kp 16 and Ki 2 LSB down to the final gear | 16- and 32-cycle windows |
| 8 | tracking | final gear, lock detection, mid handover | |
| 9 | manual | code from the CODE register, loop open | while CTRL.manual is 1 |
| 10 | failed | `cal_fail` set, code held, sequencer stopped | until a restart |

Each search step sets a trial code, waits 4 settling cycles and then adds the counts of L reference cycles
(L = 16, 48, 128 or 64). The code of cycle n reaches the DCO at the random RSS pulse of cycle n+1, and a
clk_cnt sample takes three more edges to reach the count, so the first counted cycle is the first one that runs
wholly at the new code. The target is L·N/4 counts (4N, 12N, 32N and 16N). A step reads as faster only when its
count exceeds the target and as slower only when it falls short.

More drive is faster, so the PVT search keeps a trial bit whose count was short. More capacitance is slower, so the
band and mid searches keep a trial bit whose count was over. A binary search of this kind leaves the target
between the last kept probe and one step beyond it, and an integer count moves each decision by half a count.
The probes are therefore placed half a step and half a count faster than the middle of the range that the next
stage can reach:

| Search | Probe | Reason |
|---|---|---|
| band | mid 1, fine 6 (38 LSB from the fast end of the band) | the band centre is at 144 of 288 LSB, a band step is 23 of 36 fins a node (184 LSB), half a 48-cycle count is 11 to 18 LSB |
| mid | fine 10 | the fine centre is fine 32, a mid step is 32 LSB, half a 128-cycle count is 6 to 8 LSB |

The PVT search places the target for tracking rather than for the band search. It keeps the strongest setting
whose probe is still slower than the target, so the target lies up to one PVT step (9 to 19%, 3 to 6 bands) faster
than the probe. After calibration the temperature can move the ring's period by 25 to 34% at a fixed code, and
tracking then has only the bands of that setting (see Tracking). The probe therefore sits at band 10, mid 2,
fine 0, about two bands above the middle of the coarse range, which leaves the target the most room toward both
ends (`doc/notes/temperature-drift-reach.md`).

A band probed at its centre (mid 4, fine 16) would leave the target up to a whole band step below the centre,
40 LSB beyond the band's slow end at 36% overlap. With the probes above, the logic bench's 5,611 starts at
N = 14 to 18 over its envelope of fits left the target at fine 10.1 to 57.2 after the mid search (logic bench of
commit eda2e36), inside the 4 to 60 LSB that tracking keeps clear of the ends.

When the mid search ends at mid 7, the reach check counts the band at mid 7, fine 64 (its slowest code), and at
mid 0 it counts mid 0, fine 0. A target beyond that end moves the band by one and repeats the mid search, once.
A second miss, or a miss in band 0 or 15, sets `cal_fail` and stops the sequencer, with lock low and the divider
held. `cal_fail` therefore means that the target is beyond what the banks can reach, and it is right for
targets 1% inside and outside the end bands.

The divider is held by `div_restart` through the searches. Entering the restart state sets the integrator to
fine 32 and drops `div_restart` on the following falling edge of the reference. The divider samples it on the next
`c0` and its first `fb` edge meets the reference edge after that, within one DCO period, so the first decision is
read two edges after the restart state was entered.

## Loop filter and gears

The filter works in fine LSB with six fractional bits (13 bits, 4096 = 64 LSB). With d = +1 for `early_q` = 1 (DCO
ahead, code up, slower) and d = -1 otherwise, each decision does

    integ <= clamp(integ + d*Ki)
    code  <= clamp(integ_new + d*Kp)

with both values clamped to 0..64 LSB. A gain is 16 LSB shifted right by its index (0 to 10). Gear g has
Kp = 16 LSB >> g and Ki = 2 LSB >> g, each held once it reaches its final value from the GEAR register
(defaults Kp 1/8 and Ki 1/64 LSB), so with the defaults the gears are

| Gear | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 (final) |
|---|---|---|---|---|---|---|---|---|
| Kp (LSB) | 16 | 8 | 4 | 2 | 1 | 1/2 | 1/4 | 1/8 |
| Ki (LSB) | 2 | 1 | 1/2 | 1/4 | 1/8 | 1/16 | 1/32 | 1/64 |
| Window (cycles) | 16 | 16 | 16 | 16 | 32 | 32 | 32 | |

At the end of each window the gear steps down when the decision balance (early less late decisions) is within
a quarter of the window, or when the fine code clipped in the window and the decisions changed sign, whatever
the balance. It steps up when the balance exceeds three quarters of the window, and otherwise holds. Reaching the
final gear enters tracking, where the gains stay final. A GEAR write with a shift above 6 is refused, so a gain
can never silently become zero. The final gear is the larger of Kp shift + 4 and Ki shift + 1.

The integer part of the code, F = 0..64, drives the fine array as F = 8R + C with row[0..R-1] and col[0..C-1] high,
so F = 64 sets every row and no column. The next three fractional bits feed the sigma-delta.

## Tracking, lock and loss of lock

In tracking, an integrator within 4 LSB of either end (at most 256 or at least 3840) steps the mid code by one
toward that end and moves the integrator back by MIDSTEP in the same update, so the mid step and the offset reach
the DCO through the same output bank load. MIDSTEP resets to 32.5 LSB (260), the mid step at N = 16 that the `dco`
bench measures at tt and fast in the clean-clone CI run of 48a3129. At slow the same run reads 32.8 (`doc/dco.md`),
so a handover at the reset value leaves about 0.3 LSB of error there. The model and the transistor benches write
8 tm/tf from the corner's own law, and the logic bench's low_overlap fit, whose mid step is also 32.8, hands over
at the reset value in S2_P2_drift without a loss of lock (logic bench of commit eda2e36).

At mid 7 or mid 0 the same condition hands over to the band instead. The band steps by one toward that end, the
mid code by five the other way (7 to 2, or 0 to 5), and the integrator moves back by BANDSTEP, the band step less
the step from mid 2 to mid 7. At the top, for example, band 6, mid 7, fine 60 becomes band 7, mid 2, fine 35.75
at the reset value. There is no handover beyond band 15 at mid 7 or band 0 at mid 0. BANDSTEP resets to 24.25 LSB
(194), the mean of 24.2, 24.7 and 23.9 LSB that the `dco` bench measures at N = 16 at tt, slow and fast, and the
pairs of adjacent bands spread from 22.2 to 25.9 (`bandstep_low_lsb`, `bandstep_high_lsb`, `dco` bench, runs of
commit ca634f0). The linear law of the model puts the offset at 25.1 to 27.6 LSB. So a band handover can leave
2 to 3 LSB for the integrator, which at the final Ki of 1/64 LSB would hold the decisions one-sided for 130 to
200 cycles and move the phase by 100 ps or more. For 64 cycles after a band handover tracking therefore runs at
gear 4 (Kp 1, Ki 1/8 LSB), which takes up 2 LSB in about 16 cycles.

The reach of tracking is the coarse range of the PVT setting chosen at calibration, 1.54 to 1.63 at one setting,
since the setting is held. The ring's period at a fixed code moves by 25 to 34% from -40 to 125 °C, so the
temperature may move after calibration only as far as the target's place in the coarse range allows. The `model`
bench's drift case calibrates at one end of the range and moves the law to the other end at N = 14 to 18. The least
change at which lock fell was 115 °C at slow (N = 16, cooling from 125 °C), 117 °C at tt and 132 °C at fast (`model`
bench, `signoff sim` of commit ca634f0 at each corner, `doc/model.md`). Lock held over the whole range in 16 of the
30 runs, always when warming from -40 °C at tt and fast. Every loss came at an end of the coarse range. There the
mid search would end at the same end and set `cal_fail`, so an end stop at band 15, mid 7 or at band 0, mid 0 after
lock has risen restarts the calibration from the PVT search instead (S2_band_end).

Lock is judged over 64-cycle windows built from four 16-cycle blocks and evaluated at every block end once four
blocks exist, so the window may reach back into acquisition.

| Condition | Lock rises (all) | Lock falls (any) |
|---|---|---|
| counted `clk_cnt` edges against 16N | within 1 | 2 or more away |
| counted `clk_cnt` edges since lock rose against N/4 a cycle | | 2 or more away |
| decision balance over the 64 cycles | within ±16 | beyond ±48 at 12 block ends in a row |
| fine code at an end stop (F = 0 or 64) | no cycle in the window | held 64 cycles, or 256 before the first lock |
| state | tracking | |

A count error of two is a slipped cycle and drops lock at once. A frequency error too small for that, 0.25% for
example, reads 0.6 counts in 64 cycles, and a loop that slips at it keeps its balance one-sided only for the half of
each slip, about 200 cycles at N = 16. The count since lock rose catches it: a loop that holds the reference stays
within one count of N/4 a cycle, whatever the window, and two counts are 8 DCO periods. A one-sided balance alone is
not a loss, because DCO noise drives one-sided runs while the loop still holds the right count and a small phase
error. At the final gears each decision moves the phase by about 0.08 ps, while white period jitter of 126 fs walks
it by 0.5 ps rms a reference cycle at N = 16. The integrator then carries the tracking in slow swings, and a
64-cycle window can hold 64 decisions of one sign. The balance therefore drops lock only when it is beyond ±48 at 12
block ends in a row, which is 240 cycles of decisions nearly all of one sign. A loop that no longer holds the
reference, with a stuck detector or a frequency step that the integrator cannot follow, stays one-sided and drops
lock within 260 cycles (about 1 µs). The limit comes from the runs that the logic bench measures under noise
(Balance under noise, below).

A loss restarts the mid search, or the band search when the count error exceeds a band (N/2 counts), or the PVT
search for an end stop at an end of the coarse range after lock has risen. The end-stop rule also applies in
acquisition. An NDIV write clears lock and restarts the PVT search. The reference watchdog counts `clk_cnt` cycles
since the last reference edge it saw. After 64 it clears `lock` at once, from the `clk_cnt` side, and the sequencer
restarts the PVT search when the reference returns. STATUS.slips counts the losses of a set lock. In manual mode a
loss clears lock but starts no search.

## Sigma-delta and copy selection

The sigma-delta is a 3-bit accumulator at the reference rate whose carry is the `dither` bit. The carry is formed
from the accumulator and the code now in the register, so dither and row/col always describe the same code. Over 8
cycles of a held code the dither is high frac times.

The PRBS is x^7 + x^6 + 1, seeded with all ones, and steps three times per reference cycle while CTRL.rss_en is set.
Its three low bits, all fresh each cycle, pick the copy, and `sel` is their one-hot form. With rss_en low the PRBS
holds and `sel` stays at copy 0. Every ordered pair of consecutive selections occurs in the 127-cycle sequence.

## Registers

The register port is synchronous on `clk_ref`: a write takes `reg_wdata` on the rising edge at which `reg_we` is
high, and `reg_rdata` shows the addressed register combinationally. Writes are taken from the third `clk_ref`
rising edge after `rst_n` rises. Bits not listed read 0.

| Address | Register | Bits | Reset | Content |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 rss_en, 2 manual, 3 restart | 0x3 | restart is a strobe and reads 0 |
| 1 | NDIV | 4:0 | 16 | N, 14 to 18; other values are refused |
| 2 | GEAR | 3:0 final Kp shift, 7:4 final Ki shift | 0x63 | shifts above 6 are refused |
| 3 | CODE | 2:0 frac, 9:3 fine, 12:10 mid, 16:13 coarse, 19:17 pvt | 4, 10, 2, 32.0 | written: the manual code; read: the live code |
| 4 | STATE | 2:0 sigma-delta, 9:3 PRBS, 12:10 integrator 1/64 LSB bits | 0, 0x7F, 0 | write: loads the loop state; read: the live state |
| 5 | MIDSTEP | 8:0 | 260 | mid step in fine LSB with three fractional bits |
| 6 | STATUS | 0 lock, 1 cal_fail, 5:2 state, 13:6 slips | 0 | a write clears slips |
| 7 | BANDSTEP | 8:0 | 194 | band step less the step from mid 2 to mid 7, in fine LSB with three fractional bits |

CTRL actions: enable 0 idles the sequencer and stops the DCO. Setting enable or the restart bit, or clearing
manual, starts the sequence at the PVT search; setting manual (or restart with manual set) enters the manual state.
A CTRL write that changes none of these leaves the sequencer running.

A STATE write loads the integrator and the code with CODE's fine and frac fields and its own three low bits
(fine·64 + frac·8 + low bits, clamped to 4096), pvt, coarse and mid from CODE, the sigma-delta and PRBS from its own
fields (a PRBS of 0 loads the seed), and puts the loop in tracking at the final gear. No decision is applied on the
loading edge, and the PRBS does not step on it. This is how a transistor run starts from the model's settled state.
The live CODE and STATE read back exactly what was written until the first decision.

## Clocks and reset

| Clock | Edge | Registers |
|---|---|---|
| clk_ref | rising | reset synchroniser, registers, sequencer, filter, sigma-delta, PRBS, counter samples |
| clk_ref | falling | `div_restart`, `div_p4`, `div_s` |
| clk_cnt | rising | its reset synchroniser, Gray counter, watchdog |
| upd_clk | rising | output bank: pvt, coarse, mid, row, col, dither, sel |

`rst_n` is asserted asynchronously and released through two-flop synchronisers on `clk_ref` and on `clk_cnt`.
The output bank is cleared asynchronously by the `clk_ref` reset, because `upd_clk` comes from the DCO and does not
run while the ring is held. Its reset release is launched by `clk_ref`, 2 to 2.6 ns away from any `upd_clk` edge.
The divider samples its inputs on `c0`, one DCO period after the reference edge, so they are launched from the
falling edge, 2 ns away. The counter crosses into `clk_ref` as a 5-bit Gray word through two flops, so a sample
taken during a change is off by one count at most; `clk_cnt` makes at most about 9 edges a reference cycle. The
watchdog's alarm and its acknowledge are toggles through two-flop synchronisers. The reset state is the first PVT
probe (pvt 4, band 10, mid 2, fine 0, dither 0, copy 0), DCO held, divider held at N = 16.

The detector registers `early_q` on the falling reference edge, so everything that depends on the decision has
half a reference cycle before the next rising edge, against a full cycle for the rest of the `clk_ref` logic. We
therefore form the result for both decisions and let `early_q` only select. `sear_filter` forms the integrator,
the code, the clip flag and the handover requests for an early and for a late decision, and the block accounting
in `sear_ctrl` forms the balance sums with their gear and lock limits for both. The reason is in
`doc/notes/flow-early-q-half-cycle.md`.

## Ports

| Port | Dir | Bits | Description |
|---|---|---|---|
| clk_ref | in | 1 | buffered reference |
| clk_cnt | in | 1 | DCO divided by 4 |
| upd_clk | in | 1 | output bank clock (`c9` of the RSS chain) |
| rst_n | in | 1 | asynchronous reset, active low |
| early_q | in | 1 | detector decision, 1 = feedback ahead |
| reg_addr, reg_wdata, reg_we | in | 3, 24, 1 | register write port |
| reg_rdata | out | 24 | register read data |
| pvt, coarse, mid, row, col, dither | out | 3, 4, 3, 8, 7, 1 | DCO code from the output bank |
| sel | out | 8 | one-hot copy selection from the output bank |
| dco_en | out | 1 | DCO running |
| div_restart | out | 1 | divider held while high |
| div_p4, div_s | out | 1, 2 | divider (P, S): N = 4P + S, P = 4 when div_p4 |
| lock, cal_fail | out | 1, 1 | status |

## Layout

`sear_ctrl` is placed and routed by the kit's stock OpenROAD flow (`scripts/flow.tcl`, its configuration
`scripts/flow.mk` and its constraints `scripts/flow.sdc`, in ps and fF). Synthesis runs at the slow library, the
flow repairs setup and hold at the slow and the fast library together with a 20 ps hold margin, and the SDC
derates every delay by 5% early and late. The `flow` bench then times the routed block again with the slow and
the fast library each loaded alone, on wires extracted from the layout, and prints the worse slack of the two. A
register without a clock or an endpoint without a constraint would be missing from that slack, so the bench then
prints no slack at all.

The bench runs the flow in two make steps with a constraint check between them. After synthesis it loads the
netlist with the slow library and the SDC and runs `check_setup` for unclocked registers and unconstrained
endpoints. If it finds any, it prints the two counts, withholds the slack rows and stops before placement, since
a layout timed against such constraints could not be signed anyway. A check that does not finish, or prints a
line the bench does not know, fails the bench. The same check runs again on the routed block at each library.
With the planted fault `tests/faults/flow_sdc_upd_clk.patch`, which drops the `upd_clk` clock, the bench stops
after 0.60 CPU minutes with 34 unclocked register pins and 68 unconstrained endpoints.

| Clock or path | Constraint | Reason |
|---|---|---|
| clk_ref | 4000 ps | 250 MHz reference |
| clk_cnt | 555 ps | a quarter of 7.2 GHz, above the searches' highest probe at fast (6.96 GHz) |
| upd_clk | 4000 ps, rising 2000 ps after clk_ref | `c9` comes nine DCO periods after `c0`, 2.0 ns after the reference edge at N = 18 at the earliest |
| early_q | input 150 ps after the falling clk_ref edge | registered by the detector on the falling edge |
| code and sel outputs | 2600 ps after upd_clk | the next cycle's first `rm_clk` pulse comes at least 1.4 ns after `upd_clk` |
| divider outputs | by the next rising clk_ref edge | the divider samples them on `c0`, one DCO period later |
| clk_cnt and clk_ref | false paths both ways | only the Gray word and the handshake toggles cross, each through two flops |
| rst_n | false path | synchronised in each domain |

Power is taken at the typical library in lock at N = 16, with `clk_cnt` at 1 GHz and the data inputs toggling once
in ten reference cycles. `doc/plots/sear_ctrl_routed.png` shows the routed block.

Detailed routing takes three quarters of the bench. Its first three iterations reroute every net, and each leaves
violations for the next, about 700 after the first, 70 after the second and 20 after the third. Most of them sit
on M2 at the pins of the flops and of the larger cells (AO221, OA222, AO32, the full adder), so a larger die or
fewer routing layers hardly changes them. What did pay is one free site beside every cell. Pin access then takes
each cell alone instead of every run of abutting cells, and falls from 3.6 to 1.0 CPU minutes over global and
detailed routing. The flow's own metrics reports are also left out, as the bench times and powers the block
itself. The table gives each setting we tried with the CPU minutes of `make finish` on one thread and its
figures. The machine was shared with other runs, and the same flow varied by about 10% from run to run.

| Setting against the former flow.mk | CPU minutes, all, detailed routing | Violations after each iteration | Setup, hold slack | Power |
|---|---|---|---|---|
| none (45% utilization, density 0.60) | 24.6, 18.2 | 674, 67, 32, 0 | 104 ps, 16 ps | 0.83 mW |
| 30% utilization, density 0.45 | 20.0, 14.0 | 668, 38, 34, 0 | 104 ps, 17 ps | 0.83 mW |
| routing up to M5 | stopped after 17 minutes of detailed routing | 712, 72, 65, 4, 4 | | |
| routing up to M4 | no flow, the clock layers start at M4 | | | |
| one site of padding | 19.3, 14.2 | 742, 72, 20, 0 | 104 ps, 17 ps | 0.83 mW |
| two sites of padding | 20.6, 14.9 | 689, 75, 16, 0 | 99 ps, 17 ps | 0.83 mW |
| one site of padding, no metrics reports, 30% utilization, density 0.45 | 19.2, 14.5 | 678, 66, 17, 0 | 99 ps, 15 ps | 0.84 mW |
| one site of padding, no adder cells in synthesis | stopped after the first iteration, 6.4 minutes for it | 833 | | |
| one site of padding, no via generation in detailed routing | first iteration only, 4.8 minutes | 742 | | |

We keep one site of padding without the metrics reports, at 45% utilization. The figures below are from the
`flow` bench of `signoff sim` on the RTL of commit 907019d.

| Figure | Value |
|---|---|
| cells after synthesis | 3,148 |
| die, core utilization | 30.3 µm square, 436 µm² of cells, 50% |
| violations after detailed routing, antenna violations | 0, 0 |
| setup slack, slow and fast library | 103 ps, 325 ps |
| hold slack, slow and fast library | 8.5 ps, 13 ps |
| power in lock, typical library | 0.92 mW |
| CPU time of the bench | 11.9 minutes on one thread |

The worst setup path at the slow library is the watchdog's count on `clk_cnt` at 1.8 GHz. On `clk_ref` the worst
path has 570 ps to spare, now that `early_q` only selects between the two precomputed updates.

## Co-simulation

The model and the transistor deck run the RTL itself in ngspice through `d_cosim` with Icarus
(`simulation="ivlng"`). The wrapper model/cosim/sear_cosim.sv has one input vector and one output vector in the
netlist, because that keeps the port order fixed. d_cosim lists a vector from its left index, so list position k is
element k. The Icarus shim keeps the value of each port in one 32-bit word and stalls on a wider port, so the
output vector is declared as `out[0:31]` and `out_tail[32:40]`; the two follow each other in the list and the
netlist sees one list of 41 outputs.

| Vector | Position | Signal |
|---|---|---|
| in | 0 to 5 | clk_ref, rst_n, upd_clk, early_q, clk_cnt, preset |
| out | 0..2, 3..6, 7..9 | pvt0..2, coarse0..3, mid0..2 |
| out | 10..17, 18..24, 25 | row0..7, col0..6, dither |
| out | 26..33 | sel0..7 |
| out | 34, 35, 36, 37, 38 | dco_en, div_restart, div_p4, div_s0, div_s1 |
| out | 39, 40 | lock, cal_fail |

Positions 0 to 25 follow the bit order of `code_reg`. The wrapper is built by scripts/build_rtl.tcl, or by hand with

    iverilog -g2012 -o build/cosim/sear_cosim.vvp -s sear_cosim model/cosim/sear_cosim.sv rtl/*.sv

and loaded with

    .model sear_logic d_cosim simulation="ivlng" sim_args=["sear_cosim.vvp" "+preset_file+NAME" "+state_file+NAME"]

The file names default to `sear_preset.txt` and `sear_state.txt` in the working directory of ngspice. ngspice
reads `=` inside a model string as a parameter, so the plusargs use `+` as the separator.

### Start file

The start file holds `mode reset` or `mode state` on its first line and then one `name value` pair a line, in
decimal, with `#` starting a comment. The wrapper writes the registers through the register port, one write on
each `clk_ref` rising edge at which `preset` is high, once the reset synchroniser has released (two edges with
`rst_n` high).

| Mode | Names (required) | Optional | Writes, in order | Edges with preset high |
|---|---|---|---|---|
| reset | ndiv, rss_en | kp_final, ki_final (default 3, 6), midstep (260), bandstep (194) | CTRL, GEAR, MIDSTEP, BANDSTEP, NDIV | 7 |
| state | ndiv, pvt, coarse, mid, integ, sd, prbs, kp_shift, ki_shift, rss_en | midstep (260), bandstep (194) | CTRL (manual), NDIV, GEAR, MIDSTEP, BANDSTEP, CODE, STATE | 9 |

The edge counts include the two synchroniser edges, so a deck holds `preset` high over at least 9 `clk_ref` rising
edges counted from the first one with `rst_n` high. In reset mode the NDIV write on the seventh edge starts the
sequence, and later edges with `preset` high write nothing. In state mode the STATE write on the ninth edge loads
the loop, and it is repeated on every later edge with `preset` high, which holds the integrator, sigma-delta and
PRBS at the written state. The first decision is applied on the first edge with `preset` low.

Values: ndiv 14 to 18, rss_en 0 or 1, pvt 0 to 7, coarse 0 to 15, mid 0 to 7, integ 0 to 4096 (1/64 fine LSB), sd 0
to 7, prbs 1 to 127, kp_shift, ki_shift, kp_final and ki_final 0 to 6, midstep and bandstep 0 to 511. kp_shift and ki_shift are
the final gear that the state is handed over at. In state mode the wrapper drives its outputs from the start file
(that code, the sigma-delta carry of sd and frac, the copy of prbs, `dco_en` high, divider running at ndiv) from time
zero until `preset` has fallen and the output bank has taken the loaded state on `upd_clk`, so a transistor run
started in lock never sees the reset code. An example:

    mode state
    ndiv 16
    pvt 4
    coarse 8
    mid 4
    integ 2000
    sd 0
    prbs 1
    kp_shift 3
    ki_shift 6
    rss_en 1

A missing start file, no mode line at the top, an unknown, missing or repeated name, an unparsed line (three
fields, for example), a value that is not plain decimal digits (`12abc`, `1.5e3`, `-3`), a value out of range, or
`preset` falling before the writes are done stops the wrapper. ngspice itself keeps running, so the wrapper prints
`sear_cosim: ERROR:` with the reason, writes `ERROR` and the reason into the state file, and drives every output
unknown, which the dac bridges show as half the supply. A script that runs the model must treat either mark as a
failure.

### State file

The state file gets a header line and then one line 1 ps after every `clk_ref` rising edge, with the values held
in the `clk_ref` domain after that edge:

| Column | Content |
|---|---|
| integ | integrator, 1/64 fine LSB |
| sd | sigma-delta accumulator |
| prbs | PRBS state |
| coarse, mid | band and mid code |
| fine | integer fine code F of the code register |
| dither | sigma-delta carry for the code now in the register |
| decisions | running count of edges at which a decision was applied with `early_q` = 1 |
| time_ps | time of the line |
| pvt | PVT setting |
| lock, cal_fail | status outputs |
| state | sequencer state number |
| kp_shift, ki_shift | live gains as shifts of 1 LSB (-4 is Kp 16 LSB, -1 is Ki 2 LSB) |

Its last line is the state that a transistor run is started from: integ, sd, prbs, coarse, mid, pvt, and the
final gear as kp_shift and ki_shift.

model/cosim/smoke.cir shows the codes following `early_q` over 300 ns with gains of 1 and 1/4 LSB from a state
start file:

    cd build/cosim && ngspice -b ../../model/cosim/smoke.cir

## Tests

tests/rtl/sear_ctrl_tb.sv closes a loop around `sear_ctrl` in Icarus with a behavioural DCO (the period law with
a 184-LSB band step and a 32.4-LSB mid step, PVT steps of 1.09 to 1.19), RSS chain, divider and detector. It checks
the reset value and read-back of every register, the refusal of bad NDIV and GEAR values, manual codes of fine 0,
9.5 and 64, the STATE handover (exact integrator, code, sigma-delta, PRBS, output bank, final gear, no decision on
the loading edge although one is offered), the mid handover in both directions and none below mid 0, the searches
and lock at N = 14 to 18 over corner scales of 0.72 to 1.40, the gear rules (clipping at gear 0 holds it, a clipped
window with a sign change steps down, a large balance steps up, balanced decisions step down every 16 and then 32
cycles with Ki halving each time), the reference watchdog, slips, the NDIV restart, a burst of 60 early and 60 late
decisions that passes the balance limit for 6 block ends in a row and keeps lock, early decisions that drop lock into
the mid search after 200 to 260 cycles, and `cal_fail` for targets 1% outside either end of the range against lock
1% inside.
tests/rtl/sear_cosim_tb.sv checks the wrapper's vector order, both start-file modes, that the outputs do not change
between reset and the first decision in state mode, and the state file. `tclsh tests/all.tcl rtl.test` builds and
runs both, the bad start files in tests/cases/sear_preset_*.txt, Verilator lint, Yosys synthesis and the smoke deck.

benches/logic/reset_tb.sv (run by benches/logic.tcl) resets the logic with every input unknown at five phases of
the clocks, from idle, tracking, a search, manual and a STATE load, with `clk_cnt` running or stopped, and counts
unknown bits on every output and on the read-back of all eight addresses.

## Results

Each figure is from the run recorded with the commit named beside it.

| Run | Result | Commit |
|---|---|---|
| tests/rtl/sear_ctrl_tb.sv, Icarus 13 | 414 checks, 0 failures; lock 3.38 to 3.78 µs after reset at N = 14 to 18; early decisions drop lock after 228 cycles | eda2e36 |
| tests/rtl/sear_cosim_tb.sv, Icarus 13, both modes, 14 bad start files, two short presets | 0 failures, state 1238 0 96 9 6 19 0 4 after four decisions | 5ce2317 |
| model/cosim/smoke.cir, ngspice 45 with d_cosim | fine 31 after the load (integ 31.25), 38 after 25 early decisions, 30 after 25 late ones | 5ce2317 |
| benches/logic/reset_tb.sv, Icarus 13 | 277 samples, 0 unknown bits; 312 with the sigma-delta reset dropped | 5ce2317 |
| Yosys 0.69 read_slang synthesis of sear_ctrl | 302 flops (4 on the falling edge), 2529 cells, no latch, `check -assert` clean | eda2e36 |
| Verilator 5.046 lint, -Wall | clean | fb93e67 |
| Yosys equivalence check (equiv_simple, equiv_induct) of the RTL before and after the decision select | equal over 797 registers and outputs | 03f9237 |
| rtl tests and logic bench on the RTL with the decision select | rtl tests 24 passed; logic bench 0 failures, 0 unknown outputs | 03f9237 |

The synthesis figures of the RTL with the decision select are not recorded.

## Logic bench

The `logic` bench (`benches/logic.tcl`) runs the Icarus reset test and then a self-checking Verilator bench,
`benches/logic/logic_bench.cpp`, which closes the loop around `sear_ctrl` with a behavioural DCO and checks the
calibration, lock and tracking itself. Verilator builds the RTL and the harness into the bench's work folder
(`verilator --cc --exe --build`, two jobs, -O2). The bench prints one line per case, `case NAME pass` or
`case NAME FAIL reason`, and then `failures = N`. A failed build, a crash, a run stopped by the 30-minute
watchdog or a log without its summary ends the bench with a non-zero exit and no failures figure. Each run is
limited by simulated time, so the watchdog only guards against a hung process.

    tclsh benches/logic.tcl [--rtl FOLDER] [--cases "R7_selection R8_code"]

The harness itself takes the case names as arguments, and `--trace` prints every sequencer state change of every
start with its time and codes, which is how a failing start is followed.

### Loop model

Everything happens event by event in double-precision seconds. The RTL is clocked only by these events.

| Part | Model |
|---|---|
| Reference | 250 MHz from a random phase, with an optional stop during which `clk_ref` stays low |
| DCO | T = scale · s[pvt] · (t0 + tc·coarse + tm·mid + tf·F + td·dither), F the fine units on for the row and column words (unit (r, c) on for `row[r] \| (row[r-1] & col[c])`), plus optional white period jitter |
| Ring start | the first edge comes 0.2 to 1.2 ns (random) after `dco_en` rises, from the code in the output bank |
| RSS chain | `c0` to `c9` sample the reference half a DCO period before the divider's edge, so in lock the sampling instant is mid-period. Copy k rises k periods after `c0`, and `upd_clk` is `c9` |
| Code registers | load the output bank on every selected copy k of `sel`, and the period from that edge on uses the new code |
| Divider | N = 4P + S from `div_p4` and `div_s`. `fb` rises every N edges and stays high for the counter states 10 and 11 (9, 10, 8, 9 and 9 periods at N = 14 to 18). A `restart` sampled high on `c0` holds `fb` high, and after the `c0` that finds it low `fb` rises on the N-th edge |
| Prescaler | `clk_cnt` = DCO ÷ 4, 50% duty |
| Detector | `fb` sampled at the reference's rising edge, high when the feedback is ahead. `early_q` changes on the falling edge and is read at the next rising edge, so a decision first moves the sampled phase three edges later |

Each start draws the reference phase, the ring's start delay and the flops' power-up state from its fixed seed, so
the counting windows fall at a different phase in every start. Registers are written on a falling edge of
`clk_ref` and taken on the next rising edge; between writes `reg_addr` rests on STATUS, whose state field marks the
end of the band search and the start of the divider restart.

### Envelope

The DCO law has no corner, so the bench sweeps its parameters over an envelope that contains the `dco` bench's
figures at tt, slow and fast. In the clean-clone CI run of 48a3129 these are a coarse range of 1.60 to 1.77 at one
setting, 36.8 to 36.9% overlap, a mid step of 32.5 to 32.8 LSB at N = 16, a fine LSB of 0.65 to 0.80 MHz at 4 GHz,
PVT steps of 1.20 down to 1.09, and a corner spread of 0.73 to 1.32 against typical (`doc/dco.md` holds the corner
table). The fits' mid steps run from 32.1 to 32.8, so the slow corner's 32.8 lies at the envelope's edge, on the
low_overlap fit. The table at the top of the harness holds the envelope. Each fit is normalised so that band 8, mid
4, fine 16 runs at 4.0 GHz with s = 1 and scale = 1. Since every bank is built from one capacitor device, the
overlap (13 of 36 fins a node) and the mid step in fine LSB hold over corners, and the band ratio, the overlap and
the mid step set the fine LSB.

| Fit | Band ratio | Overlap | Band step (LSB) | Mid step (LSB) | Mid step at 4 GHz | Fine LSB at 4 GHz |
|---|---|---|---|---|---|---|
| typical | 1.60 | 36% | 186 | 32.4 | 21.1 MHz | 0.651 MHz |
| small_lsb | 1.48 | 36% | 186 | 32.4 | 17.7 MHz | 0.548 MHz |
| large_lsb | 1.85 | 36% | 186 | 32.4 | 27.2 MHz | 0.838 MHz |
| low_overlap | 1.60 | 33% | 197 | 32.8 | 20.2 MHz | 0.616 MHz |
| high_overlap | 1.60 | 41% | 170 | 32.1 | 22.8 MHz | 0.712 MHz |

The band ratio is the period of the band 15 centre over that of band 0 (mid 4, fine 16). The PVT settings step by
1.19 at the weakest and 1.09 at the strongest, s[0..7] = 1.549, 1.301, 1.117, 0.976, 0.863, 0.774, 0.704 and
0.646 (2.40:1), and a higher `pvt` code is faster. The corner scale runs from 0.686 to 1.470, which is 0.72 to 1.40
against typical with 5% margin; a few cases go beyond it where the PVT search has only an end setting left. Where
noise is on, each period gets white jitter at the DCO period jitter that the `model` bench measures on the transistor
ring at N = 16 (`dco_period_jitter_fs`, doc/model.md). The worst corner's figure, 126 fs rms at slow, is used in
every noisy case, and R2_lock_hold also runs at the typical corner's 99 fs. The typical fit has the slow corner's
fine LSB at N = 16 (0.65 MHz), so it is the fit against which the noise corrects most slowly.

### Cases

| Case | Starts | Passes when |
|---|---|---|
| R1_bands | 5,611 starts over every fit, N = 14 to 18, every PVT setting and every pair of neighbouring bands, with the target at random points between the two band centres (three at N = 14, two otherwise) and scales inside the envelope, or beyond it at the end settings | the band at the end of the band search reaches the target with 4 fine LSB to spare (mid 0 fine 4 to mid 7 fine 60), no `cal_fail`, and targets fall between every pair of band centres at the chosen setting |
| S6_P4 | the N = 14 starts of R1_bands, and the mid code of every start | at N = 14 the band reaches as in R1, and at every N the calibrated mid code leaves the target within fine 4 to 60 |
| sequence | the starts of R1_bands | every start locks within 12 us; the worst lock time at each N inside the envelope is printed |
| R1_cal_fail | every fit and N, targets 1% inside and 1% outside the fastest (pvt 7, band 0, mid 0, fine 0) and the slowest (pvt 0, band 15, mid 7, fine 64) codes | a target inside locks without `cal_fail`, and one outside sets `cal_fail` without lock, within 12 us |
| cal_fail_stop | N = 14, 16, 18, targets 10% beyond either end | `cal_fail` rises and stays, `lock` stays low, and codes and state hold still for 2 us |
| R2_lock_hold | N = 14, 16, 18, typical fit, noiseless, with 99 fs and with 126 fs | lock, once high, stays high for 500 us; the balance of every 64-cycle window in tracking is printed |
| R2_pattern | N = 16, in lock, then 5000 cycles of five early and five late decisions in place of the detector | lock stays high throughout |
| R2_ndiv | NDIV 16 to 14 and 16 to 15 in lock, scales 1.0 (two starts), 0.72 and 1.40 | lock drops within 0.1 us of the write and rises again within 5 us of it |
| R2_ref_stop | N = 16, in lock, reference stopped for 1 us | lock drops during the stop and rises again within 10 us of the reference's return |
| R2_real_loss | N = 16, 126 fs, in lock, then decisions stuck early or late, or the DCO law stepped by 0.25% or 2% either way | lock drops within 260 cycles (1.04 us), or within 0.32 us for the 2% steps, and rises again within 10 us of the fall |
| R7_selection | N = 14, 16, 18, 4000 cycles in lock | all 64 pairs of consecutive copies occur, every `sel` is one-hot with one update a cycle, and update intervals span 1 ± 7/N reference periods within 0.25/N |
| R8_code | manual mode, CODE written with fine 0, 64 and 37; BANDSTEP read at reset and written | CODE reads back the same codes and the code registers drive that many fine units; BANDSTEP reads 194 at reset and then the value written, and MIDSTEP keeps its own |
| S2_P2_drift | N = 16, fits typical, low_overlap, high_overlap, typical with 126 fs, and typical with MIDSTEP written to the fit's 259 | a period ramp of 1/2048 LSB a cycle toward the end with more room, 8 LSB short of it, then back past the start, 10 us held after each, hands over to the mid bank at least once in each direction with no loss of lock |
| S2_band_drift | N = 16, the law scaled to put 4 GHz at band 7 of setting 4, fits typical (BANDSTEP at reset), low_overlap and high_overlap (BANDSTEP written to the fit's own), typical with 126 fs, and typical with BANDSTEP written 3 LSB above the fit's own | a ramp of 1/512 LSB a cycle up past two band handovers and 16 LSB beyond, then down past two band handovers, 10 us held after each, with no loss of lock |
| S2_band_end | N = 16, typical fit, in lock, then the period stretched at 1/256 LSB a cycle until the code has passed band 0, mid 0 by 64 LSB | lock falls once at the end of the coarse range and returns within 10 us at a stronger PVT setting, without `cal_fail`, and holds to the end |
| S4_end_stop | N = 14 and 16, targets at fine 3 and 6 of the fastest code and fine 58 and 61 of the slowest | lock within 12 us, no `cal_fail`, and lock held for 20 us |

R2_lock_hold counts lock over 500 us, about 7,800 lock windows a run, and prints the runs of windows beyond ±48 in
a row, so that every run shows the margin of the loss rule. The harness takes `--hold MICROSECONDS` and
`--noise FEMTOSECONDS` (repeated) to change the hold time and the noise levels of R2_lock_hold for longer
statistics. In R2_real_loss a 0.25% step (about 15 fine LSB) moves the count by under one in 64 cycles, and the
integrator at 1/64 LSB a decision would need over 900 cycles to follow it while the phase slips by nanoseconds, so
the balance or the count since lock must catch it. A 2% step moves the count by five and is a slipped cycle at once. The drift of
S2_P2_drift, about 20 ppm a microsecond, is far faster than any temperature drift and still slow against the loop:
its integrator follows it with a bias of 2 in 64 decisions.

### Balance under noise

The loss rule is sized from the runs of windows beyond ±48 that the bench measures in tracking. The bench takes
64-cycle windows every 16 cycles from the applied decisions, as the logic does, but at its own block phase, so a
run can differ from the logic's by one. The 500 us runs of R2_lock_hold are the bench's own. The longer runs are
the harness with `R2_lock_hold --hold 20000 --noise 99 --noise 126 --noise 150` and
`--hold 10000 --noise 180 --noise 210 --noise 250`, three runs (N = 14, 16 and 18) at each level.

| Jitter | Time | Windows | Balance rms | Beyond ±48 | Runs of 1, 2, 3, ... windows in a row | Longest | Phase error rms |
|---|---|---|---|---|---|---|---|
| 99 fs (tt) | 3 × 500 us | 23,427 | 17.6 | 1.2% | 201, 40, 3 | 3 | 1.9 to 2.4 ps |
| 126 fs (slow) | 3 × 500 us | 23,427 | 23.4 | 5.1% | 616, 209, 43, 6 | 4 | 2.9 to 3.8 ps |
| 99 fs | 3 × 20 ms | 937,491 | 17.4 | 1.2% | 8426, 1347, 100, 5 | 4 | 1.9 to 2.4 ps |
| 126 fs | 3 × 20 ms | 937,491 | 23.2 | 4.8% | 23589, 7852, 1422, 225, 31, 1 | 6 | 2.9 to 3.6 ps |
| 150 fs | 3 × 20 ms | 937,491 | 27.8 | 9.5% | 34245, 16828, 4978, 1163, 235, 37, 4 | 7 | 3.9 to 5.0 ps |
| 180 fs | 3 × 10 ms | 468,738 | 32.3 | 16% | 19649, 12736, 5567, 2003, 658, 170, 38, 10, 4 | 9 | 5.4 to 6.9 ps |
| 210 fs | 3 × 10 ms | 468,738 | 36.3 | 23% | ..., 669, 242, 63, 14, 2 (runs of 6 to 10) | 10 | 7.3 to 9.3 ps |
| 250 fs | 3 × 10 ms | 468,738 | 40.1 | 31% | ..., 331, 137, 42, 9, 2 (runs of 8 to 12) | 12 | 10.1 to 13.1 ps |

Without noise the balance stays within ±16. At 126 fs, windows beyond ±48 come every few hundred cycles, and two
in a row 64 cycles apart (a run of 5) about 500 times a second, so a rule of two windows would still drop lock
falsely. Each further window in a row is 3 to 7 times rarer at 126 fs, and the factor grows with the run. We chose
12 windows, twice the longest run in 60 ms at 126 fs. No run of the table lost lock, up to 250 fs, twice the slow
corner's jitter, where the bench saw two runs of 12 at its own phase. A loop that has lost the reference stays
one-sided, so the rule drops it within 260 cycles.

### Results

Logic bench of commit 907019d, which adds the PVT restart, S2_band_end and S2_band_drift's run at
BANDSTEP 3 LSB over the fit, behavioural DCO law, no corner; Verilator 5.046, 16 cases, 48 s of CPU for the run
and 9 s for the build. The cases before S2_band_end read as on ca634f0.

| Case | Result | Figures |
|---|---|---|
| R1_bands | pass | 5,611 starts, 15 of 15 band boundaries crossed |
| S6_P4 | pass | after the mid search the target needs fine 10.5 to 56.6 over N = 14 to 18 |
| sequence | pass | worst lock time 4.22 us at N = 14, 4.11 at 15, 4.10 at 16, 4.05 at 17, 3.98 at 18 |
| R1_cal_fail | pass | 100 starts |
| cal_fail_stop | pass | `cal_fail` 2.95 us after reset at the latest |
| R2_lock_hold | pass | locked 500 of 500 us in all nine runs. Phase error in lock 0.29 to 0.32 ps rms without noise, 2.2 to 2.6 ps at 99 fs and 3.2 to 4.3 ps at 126 fs; longest run of windows beyond ±48 is 4 at 99 fs and 7 at 126 fs |
| R2_pattern | pass | 20 of 20 us locked |
| R2_ndiv | pass | relock 3.90 us after the write at worst |
| R2_ref_stop | pass | lock fell 0.066 us into the stop and returned 3.51 us after the reference |
| R2_real_loss | pass | lock fell 237 cycles (0.95 us) after the decisions stuck early or late, 205 and 109 cycles after the 0.25% steps (slower, faster), and 29 cycles (0.12 us) after either 2% step; lock returned 2.4 to 4.6 us after the fall |
| R7_selection | pass | 64 of 64 pairs, intervals 1 - 7.00/N to 1 + 7.00/N at every N |
| R8_code | pass | |
| S2_P2_drift | pass | 2 to 4 handovers in each direction in every run, no loss; worst phase error in lock 1.4 to 2.9 ps without noise and 23.9 ps at 126 fs |
| S2_band_drift | pass | two band handovers each way in every run, no loss; worst phase error in lock 3.5 to 5.0 ps with BANDSTEP matched, 19.8 ps at 3 LSB off and 21.7 ps at 126 fs |
| S2_band_end | pass | from PVT 3 band 9, lock fell at band 0 mid 0 and returned 3.63 us later at PVT 6 |
| S4_end_stop | pass | 8 starts |

### Tests

`tests/logic_bench.test` runs the bench on the RTL and checks that it prints one line for each of the 14 cases and
a failures figure equal to the failed lines. A copy of the RTL that drops lock on a single window beyond ±48 must
fail R2_lock_hold under noise and R2_real_loss with lock lost before the disturbance, and a copy without the balance
rule must fail R2_real_loss with lock held through the stuck decisions while the 2% steps still drop it. A copy of the RTL with `tests/cases/logic_prbs_single_step.patch`,
a PRBS stepped once a cycle, must fail R7_selection and pass R8_code. A PATH with no Verilator, a Verilator that
builds nothing and an unknown case name must each end the bench with a non-zero exit and no failures figure.
