# Operating point of the held ring at the fast corner

With the PVT legs in place, the `dco` bench's deck stopped at the fast corner with "Transient op failed, timestep
too small" whenever its first code was the weakest setting with the banks on. Gmin and source stepping both failed.
The same DCO found its operating point when the code lines were tied straight to the rails, and again with the
default 100 Newton iterations raised to 1,000, so the held state exists but Newton from zero reaches it only
sometimes. Legs that are switched off leave their source nodes joined to the ring only through devices that are off.

The bench's deck now starts with `uic` from the held levels (ph0 to ph3 low, ph4 to ph7 high, each buffer's nodes
to match and every code line at its first value), as the transistor loop does. `dco_en` stays low for the first
0.85 ns, and the bench checks there that the held ring shows no edges and no swing.
