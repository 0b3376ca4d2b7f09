# Bridge edges quantised by the time step

With the time step shrinking geometrically towards each DCO edge and a floor of 0.5 ps, the `adc_bridge`
outputs came up to 0.75 ps after the analog crossing, in steps that depended on where the time points fell.
The bang-bang detector then saw a phase error quantised to about 0.75 ps, against a proportional step of
0.1 ps a cycle. The DCO and reference models now bound each step to end 20 fs past the next guarded rising
edge, which they compute from their own phase, so a time point lands just after every edge that a bridge
samples.

Landing only just past the edge then left the written waveform with a point 20 fs past the crossing and the
one before it up to 25 ps earlier, and linear interpolation read every edge about 0.1 ps early, by a different
amount for the reference and the DCO. A second point 2 ps ahead of each edge removed that bias. A point 20 fs
ahead instead made the runs five times slower, because ngspice restarts with a tenth of the last step after
each digital event and then doubles it back up.
