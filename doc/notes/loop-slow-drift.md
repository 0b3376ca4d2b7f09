# Transistor loop drifts at the slow corner

In the clean-clone CI run the `loop` bench at slow ran all 24 cycles but read `locked` 0. The transistor error
followed the model's for five cycles, then fell by about 0.2 ps a cycle to -3.8 ps at cycle 23, while the model's
stayed within ±0.6 ps. The detector's decisions stayed at 1 from cycle 6 to the end, so they changed sign once,
and the drift of transistor less model over the last 20 cycles was -3.1 ps. The count was right in every cycle
and the RSS first flop kept at least 54 ps of margin.

A drift of 0.2 ps a reference cycle is 0.3 fine LSB of frequency. Eighteen decisions of the same sign move the
integrator by 18/64 LSB at the final gear, which should have bent the drift by the end of the run, and it did not,
so the corrections seem not to reach the ring at this corner. The cause is not found. The first things to check
are the code lines and the fine units' control nodes on transistors over these cycles, and whether the code
registers take every rm_clk edge at slow in the whole deck as they do in the `code_reg` bench.
