# Model bench calibration without an fb edge at fast

**Failure.** In the clean-clone CI run of 7b305e8 the `model` bench stopped at fast with "block delay needs 1
edges, got 0": its calibration in place, cut to 5.8 ns, held no `fb` edge from 1.5 ns on.

**Cause.** The core starts from the held state with the divider part-way through its count: `fb` rises once
near 0.3 ns as the start conditions settle, and its first edge after that came at 5.58 ns at tt, 5.60 ns at slow
and after 5.8 ns at fast. The `model` bench holds the law's code for N = 16, not a settled state, so nothing puts
that edge near the reference edge at 5.6 ns, and one reference cycle after 1.5 ns did not always reach it.

**Fix.** The delays-only run holds one and a half reference cycles from 1.5 ns, 7.8 ns in all (commit 6e5112c);
the `model` bench at fast then read the divider delay as 11.76 ps, and the CI runs of 6e5112c and 1d1047f passed at
every corner. A run that holds no `fb` edge still stops the bench with that error.
