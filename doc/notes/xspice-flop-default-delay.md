# XSPICE flop delays added to clk_delay

The first model flops answered a clock edge about 1 ns late, so a toggle flop clocked at 2 GHz changed only
every few edges. `d_dff` adds `rise_delay` or `fall_delay` to `clk_delay`, and both default to 1 ns. Every flop
in model/digital.cir now sets `rise_delay` and `fall_delay` to 1 ps and takes its clock-to-output delay as
`clk_delay` plus that 1 ps.
