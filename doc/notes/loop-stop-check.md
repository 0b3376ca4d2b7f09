# Stop-time check of the transistor run

The first whole `signoff run` reported the tt transistor loop as stopped short although it had reached its stop
time. ngspice's `echo` prints a vector with five significant digits, so the printed 1.0333e-07 s was read as
short of the requested 1.0333007e-07 s. The deck now prints how many picoseconds short of its stop time the run
ended, which is exactly 0 for a complete run, and the bench accepts no more than 0.01 ps.
