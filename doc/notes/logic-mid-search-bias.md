# Mid search leaves the target one count high

In the logic bench (case S6_P4) the mid search at N = 14 left the target needing fine 16.5 to 62.1, so a few
starts out of some 1,400 at N = 14 ended up to 2 LSB beyond the 4 LSB kept free at the top of the fine range. The
range is one-sided because a probe counts as faster only when its 128-cycle count exceeds the target, so a mid
code whose probe is up to one count (11 to 16 LSB at N = 14) faster than the target is still rejected. The target
then lies between the probe code (fine 16) and one mid step plus one count above it, not around fine 32. Probing at
half a count below fine 16, or splitting the tie by comparing the count against the target plus one half, centres
the range. The loop still locks from these starts, because tracking hands over to the next mid code as soon as the
fine code comes within 4 LSB of an end.

The mid search now probes at fine 10 instead of 16, half a count below, and the same bench then left the
target at fine 10.1 to 57.2. The band probe was moved by half a 48-cycle count for the same reason.
