# Port from the 65 nm design

SEAR is the varactor-based multi-phase ADPLL of *A Varactor-Based All-Digital Multi-Phase PLL with Random-Sampling
Spur Suppression Techniques* (C.-W. Chang, K.-Y. Lo, H. A. Ibrahim, M.-C. Su, Y.-H. Chu, S.-J. Jou, IEICE
Transactions on Electronics, vol. E99-C, 2016), moved from a 65 nm near-threshold part to ASAP7 FinFETs at 0.7 V.
We kept its loop. A four-stage differential ring gives eight phases (Table 2 of the paper), a unary array of small
capacitor units sets the fine frequency, a sigma-delta dithers one code step, the loop filter ends at the paper's
gains, and the DCO code registers are clocked by one of eight reference copies one DCO period apart, picked each
cycle by a PRBS. What changed comes from the job (a serial-link transmit clock instead of a near-threshold
microcontroller clock), from the kit, and from a fixed supply over wide corners. Below, "the paper" is that
article, cited by section, table or figure, and every SEAR figure names its run.

## Rate and reference

The paper's part runs at 100 MHz from a 10 MHz reference with N = 10, and its DCO covers 90.8 to 134.5 MHz at
0.52 V (sections 3.2 and 4.1, Table 2). Its supply comes from a buck converter, and a closed-loop voltage scaling
takes it from 0.35 to 0.5 V for several MHz to about 100 MHz (section 1). SEAR serves a link at a fixed supply.
Its figures in this table are from the clean-clone CI run of ac6cf3c.

| Parameter | Paper | SEAR | Reason |
|---|---|---|---|
| Output | 100 MHz, DCO 90.8 to 134.5 MHz (section 4.1) | 3.5 to 4.5 GHz, four of the eight phases to the serializer | The serializer is quarter rate, so four phases at 3.5 to 4.5 GHz carry 14 to 18 Gb/s. |
| Reference | 10 MHz (section 3.2) | 250 MHz | An integer N of 14 to 18 then gives the link's rates in 250 MHz steps. The three searches take 664 reference cycles, which is 2.7 µs at 250 MHz and would be 66 µs at 10 MHz, against the specification's 5 µs lock time. The worst lock is 3.63 µs at tt, 3.77 at slow and 3.56 at fast (`model` bench, model). |
| N | 10 (section 3.2) | 14 to 18, 16 at 4 GHz | Set by the rate and the reference. |
| Process and supply | 65 nm LP LVT, 0.52 V against a 0.42 V threshold (section 4) | ASAP7 predictive FinFETs, 0.7 V ±5%, -40 to 125 °C, pre-layout | The kit. |
| Detector | phase accumulators, a subtracting PFD and a slicer (section 2.1) | StrongARM bang-bang detector, one decision a cycle read one cycle later | A sign needs no time-to-digital converter. The gears therefore step by the balance of decisions, not by the size of the error. |
| Final gains | α/β = (1/64)/(1/8) (section 3.2) | Ki 1/64 and Kp 1/8 fine LSB | Kept. The paper's loop runs at 1% of its reference (100 kHz at 10 MHz, Table 4) and SEAR's at about 2%. SEAR's bandwidth in use is 4.15 to 5.45 MHz over N = 14 to 18 at tt (`model` bench, tt, model linearised at its own error spread), which misses the specification's 5 MHz at N = 15 and stands on `signoff/pending`. |

## Copies and the divide ratio

Both designs pick one of P = 8 copies each reference cycle, so consecutive updates are spaced
ΔT = Tref (1 ± (P - 1)/N) (section 3.2, equations (3) and (4)). The 2P - 1 = 15 intervals and their probabilities
depend on P alone, 1/8 at Tref and 1/64 at each end (Fig. 5). N sets how far the copies reach into the reference
period. Eight copies span 7/N of it, which is 70% in the paper and 50% down to 39% in SEAR, and that span sets how
much of a line the random update can spread (last section).

| Parameter | Paper | SEAR | Reason |
|---|---|---|---|
| P | 8 (section 3.2) | 8 | P must not exceed N at N = 14, and the ten flops of the chain fit in a reference period with 1.435 ns from `upd_clk` to the next `c0` at 3.5 GHz (`rss` bench, tt, transistors, commit 9580967, outside CI). A copy count that follows N is later work. |
| Update intervals | 0.3 to 1.7 Tref at N = 10, 30 to 170 ns (Fig. 5(d)) | 1 ± 7/N Tref: 0.50 to 1.50 at N = 14 (2.0 to 6.0 ns), 0.56 to 1.44 at N = 16 (2.25 to 5.75 ns), 0.61 to 1.39 at N = 18 (2.44 to 5.56 ns) | Same rule with larger N. The code registers therefore load between 2.0 and 6.0 ns apart at N = 14. |
| Copies' span of Tref | 70% | 50% at N = 14, 44% at N = 16, 39% at N = 18 | P is fixed while N grows. |
| PRBS | 7 bits, one 3-bit group a cycle (section 3.2, Fig. 6). Some intervals are missing from the measured distribution (Fig. 8). | x^7 + x^6 + 1 stepped three times a cycle | Three fresh bits each cycle. A once-stepped register gives shifted copies, and the updates never reach the ends of 1 ± 7/N. The `logic` bench case R7_selection (Verilator, passing in the clean-clone CI run of ac6cf3c) sees all 64 ordered pairs of copies and intervals of 1 - 7.00/N to 1 + 7.00/N at every N. |
| When RSS runs | a fourth mode after lock (section 2.2) | from reset (CTRL.rss_en resets to 1) | The mean update rate is the same, so the loop needs no mode change. Each search step waits four cycles before it counts, so the random update instant of the next cycle costs the searches nothing. |

## Fine array and dither

The paper's 256 units are its whole tuning range, 1.48:1 at one supply (section 2.2, Table 2). In SEAR the PVT,
coarse and mid banks cover the range (next section), so the fine array has only to span two mid steps, and its
unit is sized for the loop bandwidth. The fine LSB figures are from the clean-clone CI run of ac6cf3c unless
another run is named.

| Parameter | Paper | SEAR | Reason |
|---|---|---|---|
| Fine units | 256 unary, 16 × 16 row and column decode from 8 bits, spread evenly over the stages (sections 2.2 and 3.1) | 64 unary, 8 rows of 8 columns, column c of every row on the same node, so a full row loads all eight nodes | A mid step is 32.5 fine LSB, so 64 units hold two of them with 4 LSB kept clear of each end. The 64 units take 288 devices, and 256 would take about four times as many and add four times the off-state overlap load to the ring nodes, for range the mid bank already gives. |
| Unit device | minimum NMOS varactor in N-well (section 3.1) | pmos_lvt gate capacitor, one fin, l = 40 nm, source and drain on the control line, about 45 aF on a node | The kit's models hold only nmos and pmos devices in four thresholds, with no varactor. Every bank uses the same device, so the corners move all banks together. |
| Fine LSB | 252 kHz at 134.5 MHz, 0.19% of the frequency, 14 ps a code step (section 4.1, Table 3) | 0.69 MHz at 4 GHz, setting 3, 0.017% (`dco` bench, tt, transistors). 0.61 to 0.79 MHz over N = 14 to 18 at tt (`model` bench, local fit on transistors). In place 43.7 fs a unit at tt, 40.8 at slow and 50.4 at fast (`loop` bench, transistors, clean-clone CI run of 6e5112c). | The bang-bang loop's gain is N times the fine step at fixed final gains, so the fine LSB sets the bandwidth. At 0.69 MHz it already reaches 5.45 MHz at N = 15 tt. |
| Code word | 14 bits, 8 integer and 6 dither bits (Table 2) | fine code 0 to 64 with six fractional bits in the filter, of which the top three go to the sigma-delta | Ki of 1/64 LSB needs six fractional bits in the integrator. |
| Dither | sigma-delta with a 3-bit output on three extra units (section 2.2) | first-order sigma-delta on three fractional bits, clocked at the reference, one unit on ph7 | The final Kp of 1/8 LSB is one step of the three bits, so every proportional decision reaches the DCO. A first-order modulator has a one-bit output, so one unit serves. It keeps the accumulated error under one unit held for one reference cycle (16 × 43.7 fs, about 0.7 ps at N = 16), and with three bits a held code's pattern repeats within 8 cycles, so its tones lie at 31.25 MHz and above, well outside the loop bandwidth. ph7 never takes a unit of a partial row, and an off dummy unit on each other node keeps the loads equal. |

## What SEAR adds

Four parts have no counterpart in the paper. Three of them answer a fixed 0.7 V supply over -40 to 125 °C, whose
corners move the ring's speed by more than capacitor banks can follow. The retimed copy 0 keeps all eight copies
one DCO period apart.

| Addition | Paper | SEAR | Reason on ASAP7 at 0.7 V over the corners |
|---|---|---|---|
| PVT bank | none. Closed-loop voltage scaling of its supply takes out process and temperature (section 1). | Every driver and cross-coupled device of a stage is a fixed part plus three binary legs, each with its own source switch. Eight settings span 2.42:1 at tt (`dco` bench, transistors, clean-clone CI run of 48a3129). | Without the bank the ring covered 2.99 to 5.23 GHz at tt, 2.17 to 3.70 at slow and 3.88 to 7.19 at fast (`dco` bench, tt, slow and fast, transistors, before the bank, `doc/notes/dco-corner-coverage.md`), and the banks alone would need 2.37:1 at tt. With it the DCO covers 1.85 to 7.43 GHz at tt, 1.37 to 5.42 at slow and 2.33 to 9.79 at fast (`dco` bench, transistors, clean-clone CI run of ac6cf3c). The legs change drive and not load, so the band ratios stay and the fine LSB at N = 16 moves only -6% at slow and +15% at fast against tt (`dco` bench, clean-clone CI run of 48a3129). The second reference, *A 0.4-1.6GHz Spur-Free Bang-Bang Digital PLL in 65nm with a D-Flip-Flop Based Frequency Subtractor Circuit*, enables parallel ring stages after calibration for the same reason ("DCO Implementation and BBPLL Test Results"). |
| Mid bank | none | Three binary bits of 4, 8 and 16 fins a node. A mid step is four fine units on every node, 32.5 LSB at N = 16 tt (`dco` bench, clean-clone CI run of 48a3129). | A band step is 23 of the 36 mid and fine fins of a node (184 LSB), far beyond the 64 fine units. With the mid bank adjacent bands overlap by 36.9% at tt (`dco` bench, transistors, clean-clone CI run of ac6cf3c) against the specification's 20%. In tracking, a fine code within 4 LSB of an end steps the mid code by one and moves the integrator back by MIDSTEP in the same update, and at mid 0 or 7 it steps the band instead and the mid code by five the other way. Drift then reaches a fine end stop only at an end of the chosen setting's coarse range: calibrated at one end of -40 to 125 °C, lock held for at least 115 °C of change toward the other end, and over the whole range in 16 of 30 runs (`model` bench drift case, `doc/logic.md`). The `logic` bench cases S2_P2_drift and S2_band_drift hand over each way with no loss of lock (Verilator, behavioural DCO law, as `doc/logic.md` gives it). |
| Retimed copy 0 (`c0`) | Seven flops clocked by the DCO make eight phases from the reference (section 3.2, Fig. 7). | Ten flops on `ph_s`. `c0` is the reference retimed by the first, and `c1` to `c9` follow one period apart. `c0` to `c7` are selectable, `c8` ends pulse 7, and `c9` is `upd_clk` for the logic's output bank. | Every copy comes from an identical flop on one clock net, so copy k rises k periods after `c0`. The paper notes that spacing away from the DCO period degrades the suppression (section 3.2). Used as copy 0, the raw reference would lead `c1` by the 121 to 153 ps from the reference edge to the sampling edge at tt plus the flop's delay, not by a period of 222 to 286 ps. The worst copy spacing error is 3.84, 5.54 and 2.79 ps at tt, slow and fast, on `c0` to `c1`, because `c0` also carries the divider's restart flop (`rss` bench, transistors, commit 9580967, outside CI). `c0` restarts the divider, so the first `fb` edge after the restart meets the reference edge within one DCO period. |
| Counted searches | The frequency acquisition mode counts DCO edges in a phase accumulator and adjusts the one array through a multi-bit PFD (section 2.1). | PVT setting, band and mid code by three binary searches counting `clk_cnt` (DCO divided by 4) over 16, 48 and 128 reference cycles. | The bang-bang detector gives only a sign and cannot pull in an error beyond the fine range, and the right setting moves with the corner (for N = 16 it is setting 3 at tt, 6 at slow and 1 at fast, `dco` bench, clean-clone CI run of 48a3129), so the code must be found at start-up. Counting `fb` gives one count a reference cycle, so 32 cycles resolve 3.1%, about a whole band step. On `clk_cnt` half a 48-cycle count is 11 to 18 LSB against a 184 LSB band step, and half a 128-cycle count 6 to 8 LSB against a 32.5 LSB mid step. After the mid search the `logic` bench's 5,611 starts leave the target at fine 10.1 to 57.2 (Verilator, behavioural DCO law, as `doc/logic.md` gives it). |

## What RSS does to a line

RSS moves the instant at which the code registers take a new code, so it spreads only a disturbance tied to that
instant. A step s at every register clock, with the copy fixed, gives a line at 250 MHz of 20 log10(N fref s) dBc.
With eight copies one DCO period apart the line keeps |sin(8π/N) / (8 sin(π/N))| of its size, 0.548 at N = 14 and
0.709 at N = 18, a reduction of 5.23 to 2.99 dB (`doc/rss.md`). A disturbance tied to the reference edges, such
as the detector's clock or the divider's restart on `c0`, keeps its line. `tests/model_spur.test` holds the model
to this analysis within 1 dB.

SEAR's spur figures are from the `model` bench (model with the ring's phase steps measured on transistors at each
corner) in the clean-clone CI run of ac6cf3c, and the supply figures from the `dco` bench (tt, transistors) in the
same run.

| Figure | Paper | SEAR | Remark |
|---|---|---|---|
| Source of the line | periodic updates of the DCO code, equation (2) (section 1) | phase steps measured in the core, at tt +1.9 ± 3.1 fs at the register clock, -1.8 ± 8.8 and -1.7 ± 2.4 fs at the reference edges, -11.8 ± 0.6 fs for each fine unit switched on | The clock and reference steps lie within their uncertainties of zero. |
| Spur, RSS off | -52.2 dBc measured at 10 MHz offset (Table 1), -50.8 dBc post-layout (section 3.2, Fig. 9) | no line at any N or corner except N = 14 at fast. At N = 16 tt the 250 MHz bin is -96.1 dBc over a floor of -101.5. | A bin counts as a line only 10 dB above the 16 bins beside it. |
| Spur, RSS on | -57.3 dBc measured, -55.9 dBc post-layout | no line. Bound of -68.0, -68.2 and -69.8 dBc at tt, slow and fast, against the specification's -35 dBc. | The bound is the floor plus 10 dB. |
| Reduction | 5.1 dB measured on the first tone, 6.8 and 5.4 dB on the second and third (Table 1). 5.1 dB post-layout. In behavioural runs at N = 10, 5.1 dB with 8 phases and 3.1 dB with 2 (section 3.2). | withheld, no line to reduce. By analysis 5.2 to 3.0 dB for a line tied to the register clock and none for one tied to the reference edges. | The specification's 10 dB stretch row is out of reach for eight copies one period apart. |
| Floor | rises with RSS on (sections 3.2 and 4.2) | rises, at N = 16 tt from -101.5 to -88.4 dBc | The moving update spreads the proportional path's period changes over every bin. |
| Supply | measured with about 100 mV peak-to-peak on the core supply (section 4) | ideal supply. 1.67 mV of 250 MHz ripple would give -35 dBc through the ring's 5.34 MHz/mV. | RSS cannot spread a ripple line unless the ripple comes from the register clock. |

The same sum at the paper's N = 10 keeps 0.238 of a clock-tied line with 8 phases (12.5 dB) and 0.951 with 2
(0.4 dB), while its behavioural runs gave 5.1 and 3.1 dB. Its line therefore does not behave as a fixed step at the
register clock, which fits its equation (2), where the line comes from the code change at each update. The paper
puts the shortfall against its own prediction down to the loop filter's gains, and the missing intervals down to
the PRBS (section 3.2). Both
designs see the floor rise as the line's power spreads.

A larger reduction needs copies that span the reference period evenly. N copies one DCO period apart sum to zero
at every N, but sixteen do not fit in a reference period at N = 14 or 15, so the copy count must follow N. The
paper also expects more from a truly random selection (section 3.2). Both are later work.
