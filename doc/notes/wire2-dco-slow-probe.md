# DCO bench at slow with the wires doubled

In the `signoff run -D wire_scale=2` of commit 48a3129 the `dco` bench failed at slow with "window 8 (pvt 2
coarse 8 mid 4 fine 16 dither 0): 1 rising edges of ph0 - ph4, the period is not measured". The sign-off then
printed no figure for `range_low`, `range_high` and `band_overlap` at any corner, because a failed run leaves a
row out at every corner of its sim. At `wire_scale` = 1 the same window reads 2.34 GHz at slow, and the bench
passes at tt and fast with the wires doubled.

The ring was running, only slower than the window allowed for. A `signoff sim` of the bench at slow with
`-D wire_scale=2` on commit c8e4820 failed the same way, and its waveform showed full swing in every window
(1.35 V of ph0 - ph4, twice the supply) with every setting 8 to 12% slower than at `wire_scale` = 1. Setting 2's
probe ran at 2.12 GHz. Its window kept 0.85 ns after settling, sized for two periods of the 2.34 GHz of
`wire_scale` = 1, which is 1.8 periods at 2.12 GHz, so it held one rising edge. The slowest code of setting 0
(1.55 ns, 1.95 periods at 1.26 GHz) held two by where its edges fell. The setting sweep of `benches/loop.tcl` had
the same fixed lengths, and its window at the fast end of setting 0 held 1.64 periods at slow even with
`wire_scale` = 1.

Every measured window now holds at least 2.5 periods of the slowest frequency expected in it, times the wire
scale, and both benches size their windows with the same rule (`dco::window_length`, `doc/dco.md`,
"Simulation"). The expected frequency comes from the slow corner's measured coarse ranges less 5%, or from the
ranges the same run has measured. A window shorter than the rule is refused before simulating, and a window that
still shows fewer than two edges fails with its edge times and the swing of ph0 - ph4. With the wires doubled
the windows double.

The bench of commit 89f428e at slow with `-D wire_scale=2` held at least 4.64 periods in every window and 4
whole periods between its first and last edges. It printed `f_low_ghz` 1.259 GHz, `f_high_ghz` 4.780 GHz and
`overlap_pct` 36.74%, so `range_low`, `range_high` and `band_overlap` are met there, in 6.16 CPU minutes. At tt
and fast with the wires doubled it printed 1.719 and 2.199 GHz, 6.632 and 8.872 GHz, and 36.81 and 36.85%. The
setting sweep of `benches/loop.tcl`, run alone on the same decks, measured all eight settings at slow with the
wires doubled and at `wire_scale` = 1.

At slow with the wires doubled, N = 16 and 18 take the strongest setting, and N = 18 sits at 83% of its coarse
range, 1.5 points inside the middle 70%, with no stronger setting left.
