# Setup on the detector's half cycle

The first pass of `sear_ctrl` through the OpenROAD flow missed setup by 239 ps at the slow library (150 ps with
the wires extracted and one library loaded). The path ran from `early_q` through the loop filter's update, its
clamps and the clip flag into the gear logic, about 50 cells deep. `early_q` is registered by the detector on the
falling reference edge, so the logic has half a reference cycle, 2 ns, for everything that depends on the
decision.

The filter now forms the integrator, the code, the clip flag and the handover requests for both decisions, and
the block accounting forms the balance sums and their limits for both, so that `early_q` only selects between the
two results. A Yosys equivalence check of the old and new RTL (equiv_make, equiv_simple and equiv_induct over
797 registers and outputs) proved them equal, and the routed block then met setup with 104 ps to spare at slow
(`flow` bench, clean-clone CI run of 52b5fcd).
