# d_cosim plusargs

The wrapper first took its file names as `+preset_file=NAME`. ngspice stopped on the model line with
"Undefined parameter", because it evaluates the text after `=` even inside a quoted `sim_args` string. The
plusargs now use `+` as the separator (`+preset_file+NAME`), which ngspice passes through unchanged.
