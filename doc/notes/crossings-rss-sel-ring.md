# RSS bench: sel ring loses its one-hot state at fast-hot

At fast-hot with low supply (ff, 0.665 V, 125 °C) the `rss` bench saw `rm_clk` rise in the first reference cycle
only and left the `rss_update_edges` row out (`make crossings` on commit 602dc74).

The cause was the bench's sel ring of eight `tspc_dff` on `upd_clk`, whose high phase lasts 2 ns. The flop that
takes the 1 sees its d fall at the same clock edge, so its input node floats low and leaks up, the evaluate device
slowly drains the precharged node, and q fell 1.74 ns into the high phase. Every sel flop ended the cycle at 0 and
no branch of the mux was enabled. In the design sel comes from static kit flops in the logic's output bank. The
only block flops not clocked at the DCO rate, the detector's output flop and the divider's restart flop, met their
benches' rows at this crossing. A flop whose d falls early in a long high clock phase should not be a `tspc_dff`.

The fix is in the bench, and the blocks are unchanged. `benches/rss.sp` now drives sel as the transistor loop deck
drives the logic's outputs (`scripts/core.tcl`): XSPICE `d_dff` with 50 ps from clock to output, a `dac_bridge` and
a kit inverter on each sel pin. The bench then met its row at tt, slow and fast (`doc/rss.md`) and at all four
crossings (`doc/crossings.md`), on commit 9580967. A ring of the devices of the kit's `DFFHQNx1_ASAP7_75t_R` was
tried first and found no operating point at fast.
