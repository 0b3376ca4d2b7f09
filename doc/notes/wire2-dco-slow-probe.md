# DCO bench at slow with the wires doubled

In the `signoff run -D wire_scale=2` of commit 48a3129 the `dco` bench failed at slow with "window 8 (pvt 2 coarse
8 mid 4 fine 16 dither 0): 1 rising edges of ph0 - ph4, the period is not measured". A failed run leaves its rows
out at every corner of its sim, so `range_low`, `range_high` and `band_overlap` printed nothing. The bench passed
at tt and fast with the wires doubled.

The ring was running, only slower than the window allowed for. The same run at slow on commit c8e4820 showed full
swing in every window with every setting 8 to 12% slower than at `wire_scale` = 1. Setting 2's probe ran at 2.12
GHz, and its window, sized for two periods of the 2.34 GHz read at `wire_scale` = 1, held 1.8 periods and so one
rising edge. The setting sweep of `benches/loop.tcl` had the same fixed lengths, and its window at the fast end of
setting 0 held 1.64 periods at slow even at `wire_scale` = 1.

Every measured window now holds at least 2.5 periods of the slowest frequency expected in it, times the wire scale,
in both benches (`dco::window_length`, `doc/dco.md`, "Simulation"). A window shorter than the rule is refused
before simulating, and one that still shows fewer than two edges fails with its edge times and swing. The bench of
commit 89f428e at slow with the wires doubled held at least 4.64 periods in every window and met the three rows in
6.16 CPU minutes. Its figures at every corner, and where N = 18 then sits in its coarse range, are in `doc/dco.md`.
