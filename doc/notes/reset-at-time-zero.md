# Reset held from time zero

The testbench first declared `rst_n` with the value 0. A variable initialised at its declaration makes no
event, so the asynchronous reset branches never ran and the outputs stayed unknown until the first clk_ref
edge took the reset branch of the synchroniser. The testbench now starts `rst_n` unknown and drives it low
after 100 ps. Under d_cosim the wrapper's inputs are set to 0 at the start, which is an event, so the logic
is reset at time zero there.
