# Lock high while the loop slips cycles

With the PVT probe moved to band 10, the logic bench's R2_real_loss case stepped the DCO 0.25% slower in lock at
N = 16 with 126 fs of jitter, and `lock` stayed high for the whole 4 us while the phase error ran from -2 ns to
+2 ns every 1.8 us. The loop was slipping a reference period each time.

The cause was the loss rules. A 0.25% error moves the 64-cycle count by 0.6, under the two that drop lock, and
each half of a slip kept the decisions one-sided for about 200 cycles, under the 240 of the balance rule. At the
former calibration point the same step took 237 cycles to drop lock, so the case had passed with little margin.

The logic now also counts `clk_cnt` edges from the moment lock rose against N/4 a reference cycle and drops lock
two counts (8 DCO periods) off. A loop that holds the reference stays within one count whatever the time, and a
slipping one leaves it steadily: the 0.25% steps drop lock after 205 and 109 cycles. Without it R2_real_loss
fails (tests/logic_bench.test, logic-bench-no-phase-count).
