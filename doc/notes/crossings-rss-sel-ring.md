# RSS bench: sel ring loses its one-hot state at fast-hot

At fast-hot with low supply (ff, 0.665 V, 125 °C) the `rss` bench saw `rm_clk` rise in the first reference cycle
only. In each later cycle the measure `t_rm_rise` found nothing, so the bench printed `rss failed: 26 missing or
misplaced edges, rm_clk edges per cycle 0 to 1` and the `rss_update_edges` row was not printed there
(`make crossings` on commit 602dc74). The chain itself was fine. Its copies stayed within 3.74 ps of a DCO period
and `upd_clk` within 1.42 ps, as the bench's own summary line showed.

The lost edges came from the bench's sel ring and not from `rss_chain` or `rss_mux`. The bench stood in for the
logic's output bank with eight `tspc_dff` in a one-hot ring on `upd_clk`, whose high phase lasts 2 ns. The
crossing's deck was rerun outside signoff for one cycle, and the flop that takes the 1 (`xsel3`) read, in volts:

| Time (ns) | upd_root | b | a | qb (sel_b3) | sel3 |
|---|---|---|---|---|---|
| 3.40 | 0 | 0.665 | 0 | 0.628 | 0 |
| 3.50 | 0.664 | 0.508 | -0.026 | 0.007 | 0.665 |
| 4.50 | 0.665 | 0.458 | 0.062 | 0.019 | 0.665 |
| 5.00 | 0.665 | 0.360 | 0.086 | 0.113 | 0.665 |
| 5.30 | 0.665 | 0.304 | 0.099 | 0.572 | 0.001 |
| 5.50 | 0.001 | 0.664 | 0.665 | 0.508 | 0.005 |

The flop takes the 1 at the rising edge, but its d (sel0) falls at the same edge. The input node a then floats low
and leaks up, the evaluate device that a drives starts to drain the precharged node b, and qb rises until q falls
1.74 ns into the high phase, 0.27 ns before the clock falls. Every sel flop ended each cycle at 0, so no branch of
the mux was enabled. In the design, sel comes from the logic's output bank in static kit flops. The `tspc_dff`
instances in the blocks are clocked at the DCO rate, except the detector's output flop (on `ref_b`) and the
divider's restart flop (on `c0`), and the `bbpd` and `divider` benches met their rows at this crossing. A flop used
with a long high clock phase whose d falls early in it should not be a `tspc_dff`.

## Fix

The failure was the bench's, so the fix is in the bench and the blocks' circuits are unchanged. `benches/rss.sp`
now drives sel as the transistor loop deck drives every output of the logic (`scripts/core.tcl`). Eight XSPICE
`d_dff` on the root buffer's output, read through an `adc_bridge` at half the supply, form the one-hot ring with
50 ps from the clock to their outputs, the loop deck's delay for the logic. Each output enters a `dac_bridge` with
15 ps edges that drives its complement into a kit inverter of 3 and 2 fins, the output stage of an x2 cell, and
that inverter drives the mux's sel pin. The ring still steps 0 3 6 1 4 7 2 5, and the root buffer still loads
`upd_clk`.

With this ring the bench meets the row at every corner it was run at, with `signoff sim` on commit 9580967:

| Figure | tt | slow | fast | fast_hot_low |
|---|---|---|---|---|
| rm_clk_edges_per_cycle | 1 | 1 | 1 | 1 |
| spacing_error_ps | 3.84 | 5.54 | 2.79 | 3.75 |
| upd_clk_spacing_error_ps | 1.46 | 2.06 | 1.09 | 1.43 |
| rm_clk_width_min_ps | 227.0 | 229.9 | 224.5 | 227.4 |
| rm_clk_delay_ps | 47.5 | 63.0 | 36.8 | 46.2 |
| upd_margin_ns | 1.435 | 1.437 | 1.433 | 1.434 |
| sample_offset_min_ps, max | 121.1, 152.8 | 126.8, 158.5 | 117.5, 149.3 | 120.9, 152.7 |

`make crossings` on a clean clone of the same commit then met all 32 row judgements of the block benches at the
four crossings (`doc/crossings.md`).

The bench can still fail. The tt deck with the ring started with both sel0 and sel3 high read two `rm_clk` edges
in every cycle, and with no sel high it read none. Both printed `rss failed` and no figure.

A ring built from the devices of the kit's `DFFHQNx1_ASAP7_75t_R` was tried first. It met the row at fast-hot and
tt, but at the fast corner (ff, 0.735 V, -40 °C) its deck found no operating point. The bridged ring takes no part
in the operating point beyond its inverters, and the fast deck converged.
