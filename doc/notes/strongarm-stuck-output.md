# StrongARM output stuck between the rails

With fb 10 ps after the reference edge, the first detector cut left `sa_p` at 0.32 V and `sa_n` at 0.63 V for
the whole high phase (tt, `bbpd` bench). The fb_b side had started to discharge, then fb_b fell to 0 V during
regeneration and cut off that side's only path to the tail, while the fb side was held up by its partly on
pmos. A full-swing input that moves during regeneration does this to a plain StrongARM. A 1-fin nmos with its
gate at vdd now joins the two internal nodes, so the losing side always has a path through the other input
device and the latch finishes to the rails.
