# fb edge read through a dac_bridge

The fb edge was first read from a `dac_bridge` copy of the digital fb in the waveform file. The bridge ramp
sets no time point at its end, so linear interpolation placed the crossing up to half a time step late
(0.1 to 0.6 ps). The loop script now takes fb as the ph_div crossing that clocked the divider plus t_div, which
is exactly when the digital fb changes, and uses the bridge copy only to find which ph_div edge that was.
