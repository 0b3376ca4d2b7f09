# d_cosim output vector wider than 32 bits

With the output vector grown to 41 bits, the smoke deck stopped after the initial transient solution and never
returned, even with a wrapper that only counted clk_ref edges. A 32-bit vector ran and a 33-bit one hung. The Icarus
shim of d_cosim keeps the value of each port in one 32-bit word (`aval`, `bval`), so a wider port is never read
correctly. The wrapper now declares `out[0:31]` and `out_tail[32:40]`. The shim places ports of one direction one
after the other in the netlist's list, so list position k is still output k, which a deck reading positions 31, 32,
39 and 40 confirmed.
