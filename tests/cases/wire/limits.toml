# rows for the doubled-wire tests
[[corner]]
name = "tt"
min = 99

[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 3.5

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 2
max = 5

[[spec]]
name = "band_overlap"
figure = "dco.overlap_pct"
min = 20
