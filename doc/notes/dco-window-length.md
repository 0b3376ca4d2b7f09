# DCO measurement windows at the slow corner

The first `slow` run of the `dco` bench stopped at coarse 10 with "2 rising edges of ph0 - ph4, the period is not
measured". Each window then kept 1.05 ns after settling and asked for three rising crossings, which needs three full
periods, so any band under about 2.9 GHz could fail depending on where its edges fell. A period is now taken from at
least two crossings (one whole period, interpolated), and the 1.3 ns window measures down to about 1.9 GHz; the
slowest band at `slow` runs at 2.17 GHz.

Two periods left no margin for a slower ring: with every wire load doubled, a window sized this way at slow
held one edge (`doc/notes/wire2-dco-slow-probe.md`). The windows are now sized from the frequency expected in
each, 2.5 periods times the wire scale (`doc/dco.md`, "Simulation").
