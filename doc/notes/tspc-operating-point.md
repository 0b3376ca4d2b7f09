# Operating point of TSPC chains

The first `rss.sp` run stopped in the operating point ("Transient op failed, timestep too small") with the chain,
the mux and the sel bank in place. With the clock low, the stage-3 node (qb) of every `tspc_dff` is held only by
off devices, so a chain of them has no well-defined DC solution and gmin and source stepping both fail. Starting
with `uic` instead left qb at 0 V and the first clock edges captured garbage (the sel bank came up all ones).
The fix is an `.ic` on the qb node of every flop in a deck, which fixes the state that the operating point
starts from. Any deck with `tspc_dff` needs it.
