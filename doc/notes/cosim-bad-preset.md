# Bad preset file under ngspice

A missing preset file first ended the Verilog side with `$fatal`. ngspice went on to the stop time with exit
code 0 and every code bit at 0, so the run looked valid. The outputs of a net that starts unknown and stays
unknown also never reach d_cosim, because there is no change to pass on. The wrapper now drives every output
to 0 and 1 ps later to unknown, which the dac bridges show as half the supply, and it writes `ERROR` with the
reason into the state file, which is truncated before the preset file is read, so a stale state is never read
back.
