# Code step when the wrapper hands over

In state mode the wrapper first switched from its held outputs to the logic's own outputs as soon as the writes were
done and `preset` had fallen. When `preset` fell between the loading edge and `upd_clk`, the logic's output bank
still held the manual code of the edge before, and the code stepped from fine 31 to fine 32 and back for 1.3 ns.
The hand-over now waits for the first `upd_clk` after the load, when the bank holds the loaded state, and the wrapper
testbench releases `preset` 1 ns after the last edge and counts any output change before the first decision.
