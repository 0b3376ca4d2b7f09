# Detector hysteresis from the SR latch load

With the latch outputs wired straight to a NAND SR latch, the flip point of the decision was 0.6 ps
apart after a late and after an early decision (tt, `bbpd` bench, bisection from both sides). The gate
capacitance that each latch output saw depended on the state the SR latch held from the previous cycle,
so the latch started every decision slightly unbalanced toward the last one. Two identical inverters now
sit between the latch and a NOR SR latch. Their outputs are always low while the latch precharges, so
both latch outputs see the same load every cycle, and the hysteresis fell to 0.005 ps.
