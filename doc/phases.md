# Phase spacing under mismatch

## Bench

The `phases` bench (`benches/phases.tcl`) measures how evenly the DCO's eight phases are spaced at 4 GHz when every
transistor carries a random threshold offset. It builds the same core as the `dco` bench, the DCO with its eight
`out_buf` copies each driving 10 fF, through `dco::deck` of `scripts/dco.tcl`. The DCO and the buffers are then
flattened into one subcircuit a copy, so that each of the 680 devices can take its own `delvtrand`. The DCO holds
616 of them, counted from `spice/dco.spice` and its cells: 224 in the stages, 56 in the coarse and mid banks, 280 in
the fine units, 16 bare units, 16 hold switches and 24 in the twelve inverters, the dummies' tie-low inverter
included. The buffers hold the other 64. The bench's log prints the count it flattened. With every offset at zero,
the flat core gives the same period and spacings as the hierarchical deck to within 0.001 ps.

The spacing error of the adjacent pair k, k+1 (modulo 8) is the mean time from the rising half-supply crossing at
`out<k>` to the one at `out<k+1>`, less a period over 8. Phase 0 marks the cycles, and the other seven must each
rise exactly once in every cycle. The bench prints the largest magnitude over all pairs and seeds.

| Figure | Meaning |
|---|---|
| `spacing_error_ps` | worst adjacent spacing error, magnitude, over 20 seeds and 8 pairs (row `phase_spacing`, at most 3 ps at slow) |
| `worst_seed`, `worst_pair` | where that error is; pair k is `out<k>` to `out<k+1>` |
| `nominal_spacing_error_ps` | the same with no offsets |
| `period_ps`, `frequency_ghz` | the nominal run's period |
| `bench_minutes` | ngspice's CPU time of every run and the bench's own |

Each seed's line in the log lists all eight signed errors.

## Mismatch

A device of `nfin` fins and length L draws its offset from a Gaussian of sigma_vt / sqrt(nfin · L / 20 nm), with
the corner's `sigma_vt` (30 mV at every corner) read from `SIGNOFF_SIGMA_VT`. The generator is Tcl's `rand()`,
seeded by `srand(seed)` at the start of each seed and turned into Gaussians by Box-Muller. The draws run in
netlist order, the flat DCO first and then buffers 0 to 7, and each run folder keeps its `shifts.txt` (device,
sigma, offset). A positive `delvtrand` lowers the threshold magnitude of both device types in BSIM-CMG.

The seeds are 11, 23, 37, 41, 53, 67, 79, 83, 97, 101, 113, 127, 131, 149, 157, 163, 173, 181, 191 and 199.

| Devices | l | nfin | Sigma (mV) |
|---|---|---|---|
| stage drivers, fixed part | 40 nm | 16 | 5.3 |
| driver legs, cross-coupled pair and its legs | 40 nm | 2 to 16 | 15 to 5.3 |
| leg source switches | 20 nm | 4 to 32 | 15 to 5.3 |
| capacitor units and banks | 40 nm | 1 to 184 | 21 to 1.6 |
| hold switches | 20 nm | 32 | 5.3 |
| out_buf stages | 40 nm | 8, 16, 32, 64 | 7.5, 5.3, 3.8, 2.7 |

## Runs

The code for 4 GHz is the calibration's choice. Three runs measure both ends of the coarse range (coarse 15,
mid 7, fine 64 and coarse 0, mid 0, fine 0) at every PVT setting, and `bands::nearest_setting` and
`bands::code_for` pick the setting, band, mid step and fine code. At slow that is setting 6 at 50% of its range,
coarse 6, mid 1, fine 28, and the nominal run reads 4.0054 GHz.

Each seed, and the nominal case, is one transient on one thread, three at a time. The ring is released 50 ps
in, runs 1.25 ns at a 4 ps step, and is then measured over 1.3 ns (four or five whole cycles) with the step bounded
to 1.25 ps, 200 steps a cycle, by `model/step_pacer.va`. In a 4.3 ns run of seed 11 and of the nominal case, every
spacing was settled to 0.01 ps by 0.85 ns, so the measurement starts about 0.45 ns after that.

The bench fails on a run that stops early or reports an ngspice error, on a waveform with other columns, a short
or garbled line, on a phase that does not swing from below 10% to above 90% of the supply, on fewer than four
whole cycles, on a phase that rises zero or two times within a cycle, and on a period outside 3.5 to 4.5 GHz. A
seed that misses the limit stays in the worst. The nominal run also checks that the chosen setting runs within 1%
of 4 GHz. Its log line gives the frequency it reads and the offset, and a setting further off ends the bench with
a message naming that frequency as soon as the nominal run is read. `tests/phases.test` holds the extractor's tests.

The row holds at the slow corner alone. `signoff sim signoff/sear.toml phases` with no corner runs the bench at
slow only. Given another corner (`--corner tt`), it runs there too, and picks that corner's code for 4 GHz.

## Figures at slow

Run `signoff sim signoff/sear.toml phases` (slow, 0.665 V, 125 °C, `wire_scale` = 1) on the tree of this bench with
the output buffer of 8, 16, 32 and 64 fins at 40 nm, outside CI. The clean-clone CI run of 48a3129 gave the same
2.12 ps at seed 199, pair 7, in 9.2 CPU minutes.

| Figure | Value |
|---|---|
| `spacing_error_ps` | 2.12 (limit 3) |
| `worst_seed`, `worst_pair` | 199, pair 7 (`out7` to `out0`) |
| `nominal_spacing_error_ps` | 0.021 |
| `period_ps` | 249.66 |
| `frequency_ghz` | 4.005, 0.14% above 4 GHz |
| `bench_minutes` | 5.6 |

| Seed | 11 | 23 | 37 | 41 | 53 | 67 | 79 | 83 | 97 | 101 |
|---|---|---|---|---|---|---|---|---|---|---|
| Worst error (ps) | +1.93 | -0.88 | +1.33 | -1.46 | +1.21 | -1.43 | -1.27 | -1.05 | +1.32 | -0.78 |

| Seed | 113 | 127 | 131 | 149 | 157 | 163 | 173 | 181 | 191 | 199 |
|---|---|---|---|---|---|---|---|---|---|---|
| Worst error (ps) | +0.94 | +1.22 | -2.11 | +1.95 | +1.85 | -1.52 | -1.66 | -0.88 | +1.42 | +2.12 |

With the buffer's first stage at 2 fins and 20 nm the bench read 5.08 ps on the same seeds (seed 199, pair 0),
eleven of them over 3 ps. Seed 199 run again with offsets on one group of devices alone then gave:

| Offsets on | Worst error (ps) |
|---|---|
| every device | -5.08 |
| the eight buffers | -5.21 |
| buffer input stage (2 fins) | -4.07 |
| buffer stages 2, 3, 4 | -1.21, +0.77, -1.04 |
| stage drivers and their legs | -0.47 |
| cross-coupled pairs and their legs | -0.43 |
| leg switches, banks, hold switches | 0.04 or less each |

The output buffers set the error, not the ring: the 2-fin input inverter had a 21 mV sigma, and its switching
point moves along the ring node's slow edge (`doc/notes/phases-buffer-mismatch.md`).
