# Ring wire counted twice in the loop

The first calibration run of the whole transistor deck measured the DCO 10.3 ps (4%) slower than the DCO bench
predicted at the same code. The cause was the wire load on ph0 to ph7: `spice/dco.spice` already carries the
6 um ring-node wire, and `spice/sear_analog.spice` added the same wire again as an inter-block net to the
buffers. The buffers sit on the ring, so the top level no longer adds a wire to the phases. The remaining
difference, 0.13%, comes from the 4 ps step and the in-place code-line drive, and the calibration run absorbs it.
