# Code register keeper fed from q

The first `code_dff` took the gates of its two keepers from q. At the slow corner `benches/code_reg.sp` found
coarse3 stuck high at the second and third edges that should have cleared it, with qb back at 0 V. The flop
had written qb high during the rm_clk pulse, but q, which drives 8 x 184 fins of bank capacitors, was still
near the supply when the pulse ended. With the clock low again, b precharged, NN4 turned on and the
q-gated pull-down keeper pulled qb back low. The keepers now take their gates from qk, a 1-fin inverter on
qb inside the cell, which follows qb within a few picoseconds whatever the code line carries.
