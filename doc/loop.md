# Loop and model benches

`benches/loop.tcl` is the `model`, the `loop` and the `step` bench. It runs in the folder that signoff gives it, takes the
corner from `$SIGNOFF_HEADER` and the leaf netlists from `$SIGNOFF_NETLIST`, and measures everything it needs at
that corner itself, so the two benches share no results.

## DCO law at the corner

Sweeps of the transistor DCO with its eight buffers (`::dco::measure`) give the model its law:

1. The two ends of the coarse range at each of the eight PVT settings give each setting's period scale
   (`::dco::pvt_scale`) and its coarse range.
2. At the setting that puts 4 GHz nearest the middle of its coarse range, nine codes over the whole range give
   the band law (t0, tc, tm, tf, td) that the searches see. Only the model bench needs it.
3. Around the code where the loop settles, the local law sets the loop's gain. The `loop` and `step` benches
   measure six codes there (fine 16, 32 and 48, the dither, the next mid code and the next band). The `model`
   bench measures the four that the loop in use needs at each N (fine 16, 32 and 48 and the dither) and takes the
   band and mid steps from the band law of item 2, scaled to the setting, because the loop in use holds its band
   and seldom hands over a mid step (`fine_fit`). Every window waits 0.45 ns, because the fine units' control
   nodes settle through their transmission gates, and the dither point follows the code it differs from by the
   dither alone.

A model run that starts from a settled state writes MIDSTEP as 8 tm/tf from the law it runs, so its tracking
handover uses the corner's mid step. A run from reset leaves MIDSTEP at its reset value of 260, as the product
does.

## Detector offset at the corner

Every bench runs the `bbpd` bench's offset bisection on the transistor detector (`tclsh benches/bbpd.tcl
--offset-only 1`, `doc/bbpd.md`) in a folder `bbpd` of its own, the `loop` and `step` benches beside the DCO
sweeps and the `model` bench beside the core in place. Every later model run of the bench takes the offset as
`bbpd_offset`, and the bench prints it as `bbpd_offset_ps` with `fb_skew_ps`. The run costs 1.1 to 1.4 CPU minutes
(`bbpd_offset_cpu_min`), which `bench_cpu_min` includes, and it adds no wall time.

## The core in place: period, fine gain and block delays

Every bench runs the whole analog core with the logic holding one code, the loop open (`calibrate`). The model
bench holds the code where its first run from reset settled at N = 16, the `loop` and `step` benches the code of
the model's settled state. The
run in the `loop` and `step` benches ends half a reference cycle and 0.45 ns after the latest time at which the
registers' clock of the reference edge at 5.6 ns can come for the RSS copy that the held PRBS state selects, which is
10.65 ns at N = 16 for copy 7. The `model` bench needs the block delays and the ring's phase steps, so its run holds
three register clocks at a 1 ps step throughout, 11.35 ns for copy 1:

- The mean period over exactly one reference cycle from 1.5 ns, when the ring has settled from its start at
  0.2 ns. The deck steps by 1 ps around both reference edges and by 2 ps elsewhere, and every change of step
  moves the ring's phase by about 0.2 ps, so a window cut elsewhere is biased; over two cycles the mean moved by
  0.3 and 0.7 fs at tt. With a 1 ps step throughout the same run shows no such move (periods within 3 fs).
- At 4.5 ns, after the code registers' clock of the reference edge at 1.6 ns and before that of the edge at
  5.6 ns, the bench drives the next empty row of the fine array from 0 to 1 instead of the logic. The period
  over half a reference cycle from 0.45 ns after the registers take the row, a whole period of the pattern the
  reference edges leave, gives the fine gain in place, an eighth of the change (`fine_unit_in_place_fs`, and
  `fine_gain_in_place_ratio` against the local law's LSB). At tt it read 43.69 fs, as over a whole cycle. The
  `model` bench flips the row at 1.0 ns instead, before the first register clock, lets the second clock take no
  change, and flips the dither before the third.
- The block delays that every later model run takes (`block_figures`): `fb` after the output `clk_out0`
  (`fb_after_output_ps`, the model's `t_div` with its divider on ph0; the core's divider runs on ph1 through a
  lighter buffer, and `divider_delay_ps` is `fb` after its own clock `ph_d`), the registers' clock `rm_clk`
  after the ideal ring phase ph3 that the RSS chain runs on (`rm_clk_delay_ps`, the chain's flop at 20 ps and
  the mux with the rest), and the new row line at the DCO after `rm_clk` (`code_reg_delay_ps`, the model's
  `t_reg`). Delays that spread by over 2 ps between edges (1 ps for the register) are an error
  (`::measure::lag`).

- In the `model` bench, the ring's phase steps at every event of the run (`disturbances`, through
  `::measure::event_steps`). The output edges from 1.0 ns are fitted by least squares to a clock whose period
  changes where the row and the dither switch, plus one step a type of event: the reference's rising and
  falling edges, the divider's, each register clock, the row of eight units switched on and the dither. Edges
  within 0.1 ns after an event take no part (0.45 ns after the row, 0.25 ns after the dither). Where a divider
  edge comes so close to the reference's that no output edge falls between them, the two are fitted as one. The
  model takes the rising pair and the falling pair as one step each at the reference's edges, where the
  divider's edges sit in lock. Each step is printed with its standard uncertainty from the
  fit's residual (`step_rise_fs`, `step_fall_fs`, `step_clock_fs`, `step_unit_fs` for each fine unit switched
  on, `step_dither_fs`), and every later model run of the bench takes them (`doc/model.md`, "Phase steps").
  The RSS copies are one DCO period apart, so every copy clocks the registers at the same phase of the ring's
  cycle and the copy that the held state selects stands for all eight. At tt, copy 6 held in place of copy 1 gave
  a register clock of 1.27 ± 3.27 fs against 1.87 ± 3.06, a fine unit of -11.48 ± 0.43 fs against -11.77 ± 0.60
  and the dither -9.7 ± 4.3 fs against -14.5 ± 4.2 (`model` bench at tt outside CI, commit 33fa70a, the second
  with `SEAR_HELD_PRBS=6`).

## Model bench

The model first runs from reset through the real sequencer at N = 16 on the band law alone, with the model's own
detector and block delays, and the core in place then holds the code where it settled. A law that the sequencer
can't calibrate and lock stops the bench there, before any transistor run, with `lock_time_us` unprinted. With the
block figures of the core in place, the model then runs from reset at N = 14 to 18, with the DCO started at two
phases of its period, and prints the time at which `lock` first rises in each run and their worst as
`lock_time_us`. The first run that does not lock stops the bench in the same way. The ring's
random noise is then measured on the transistor DCO at the code where N = 16 settled, and the model's DCO carries
that white period jitter at every N.

At every N the bench fits the local law where the sequencer settled and runs the model from that code with the
ring's jitter and no tone, 400 cycles after 100 of settling. The loop linearised at the spread of its own error
there is the bandwidth in use. `bandwidth_mhz` is the one of the five with the least margin to 2 and 5 MHz, printed
only when each is known within 10%. Three tone runs at N = 16, 2 ps at 2, 3 and 4 MHz, print their transfer
beside the linearised |H| as a check of the linearisation and gate nothing.

At every N it then runs 254 reference cycles, two PRBS periods, after 60 of settling, once with RSS on and once
with it off, with the phase steps measured in the core and no random noise. The 250 MHz bin counts as a line only
where it stands 10 dB above the mean of the 16 bins beside it, and otherwise the spur is given as that floor plus
10 dB. `spur_dbc` is the worst with RSS on, and `rss_gain_db`, the least over N of RSS off less RSS on, is printed only
when both runs hold a line at every N. Last, `rj_ps` is the random-jitter estimate at N = 16, through the loop linearised at the
spread in use. The method and the figures by corner are in `doc/model.md` ("Closed-loop bandwidth", "Reference
spur", "Random jitter" and "Results").

## Loop bench

The loop bench runs N = 16 with RSS on. The whole analog core is `spice/sear_analog.spice`, and the logic is the
RTL under `d_cosim`, started through its register port.

1. The band and mid code come from a short search. `::bands::code_for` predicts them from the coarse range of the
   setting that puts 4 GHz nearest its middle, the local law is fitted there, and the mid code moves by whole
   steps until that law puts 4 GHz between fine codes 8 and 56 (one fit at every corner so far). The model bench
   already runs the sequencer from reset at every N, so the loop bench does not repeat it. The model settles
   from that code for 300 cycles, and its state 280 cycles in (code, integrator, sigma-delta, PRBS, final gear)
   is the code the calibration holds.
2. In-place calibration. The DCO in the whole deck runs at a slightly different period than in its bench
   (code-line drive, switching at the update instants, the time step). The core holds the handed-over code
   (above), and the law is matched to it: the fine LSB becomes the gain in place and t0 moves so that the held
   code runs at the measured period. A correction over 8 LSB or a gain in place more than a fifth off the local
   law's is an error. The model then settles again at the matched law, from the same code, and its state after
   280 cycles is the state that both runs start from, so that their integrators are the same count.
3. The reference is placed so that the calibration's last feedback edge before the row flip, carried on by whole
   reference cycles of the measured period to the first one after 4.7 ns and moved by the change of period of
   the start code, lands on a reference edge with the model's own error at the edge after the handover. No error
   is added. The logic holds the loaded state until half a reference period before that edge, and the run goes
   on for 20 reference cycles, all of which the lock judgement and the figures use.
4. The model runs again from the handover state for the same cycles.

The transistor deck starts in two runs. A 150 ps run with gear integration powers the core up from the set flop
states with the ring held, and its core node voltages start the trap run (`doc/notes/loop-fast-start.md`). Every
logic output drives its line through an x2 inverter of kit devices, and the logic's clock and data inputs load a
cell input each. Twelve boot pulses on the logic's `clk_ref` carry the start file's register writes before the
first reference edge.

The deck's time step is at most 2 ps, and 1 ps from 20 ps ahead of each reference edge, rising and falling, to
400 ps past it (`model/step_pacer.va`). Shorter windows moved the step bench's figure, because the code updates
of the first RSS copies fall in them (`doc/notes/loop-update-step.md`). The StrongARM's devices have no voltage limiting, and a Newton step through
its regeneration or its precharge that diverges stops the run, because ngspice restarts a rejected step of an OSDI
device from the failed iterate (`doc/notes/loop-time-step.md`). The steps are bounded by the pacer rather than
forced by breakpoints, which ngspice follows with much shorter steps, and the reference is the model's
`refclk` source with smooth edges for the same reason: runs stopped on the corners of a pulse or piecewise-linear
reference. With 4 ps outside the windows the fast corner stopped at 23 and 26 ns, the DCO period in place ran
0.12% long, and the tt trajectory moved by up to 0.87 ps in a cycle against 2 ps (`doc/notes/loop-step-size.md`).
The reference and enable stimuli have 10 fF on their 200 ohm inputs, because a bare gate behind 200 ohm is a 20 fs
node that trap integration leaves ringing.

`locked` comes from `::measure::lock_judgement`: every cycle has exactly N output edges between feedback edges,
the error never exceeds 15 ps, the detector's decisions change sign at least twice, and the least-squares drift of
the transistor error less the model's error over the last 20 cycles is under 1 ps. A loop with no feedback, a
wrong sign or a detector offset that the model lacks drifts against the model and reads 0
(`tests/measure.test`). TIE and static phase error are printed only when `locked` holds.

## Results by corner

The `loop` and `step` benches at 2 ps, transistors with the logic's RTL, N = 16, RSS on, in the `.ci/run` on a
clean clone of commit 52b5fcd, with every model run at the block figures measured in the same run. The figures are
those of README's results rows on lock at every corner, time-interval error, static phase error, power of the
analog blocks and model agreement on the 20 ps step. A dash marks a corner at which that table holds no figure.

| Corner | locked | TIE (ps pp) | Static phase error (ps) | Power (mW) | step_error_pct |
|---|---|---|---|---|---|
| tt | 1 | 1.132 | 0.1688 | 1.301 | 1.236 |
| slow | 1 | 1.071 | 0.8172 | - | 0.7581 |
| fast | 1 | 2.084 | 0.04957 | - | 2.765 |

The static phase error at slow is mostly the detector's offset, which the `bbpd` bench reads in the same run
(`offset_ps`, `doc/bbpd.md`). Before the model took the offset, the slow loop settled about 1 ps away from the
model and read `locked` 0 (`doc/notes/loop-slow-drift.md`). Before both runs started from one settled state and
were held until the step's decision, `step_error_pct` read up to 38.7% (`doc/notes/step-start-decisions.md`).

## Step bench

The step bench repeats the loop bench's steps 1 to 3 and then runs at Kp 1 and Ki 1/8 LSB, written through the
start file, for two reference cycles and 24 more after a 20 ps delay of every later reference edge. The model runs
from the same state with the same gains and the same step. Both references are the same `refclk` source, which
makes the step as a phase ramp between two edges. Both runs hold the logic at the handed-over state through the
two cycles before the step and release it so that the decision at the step's edge is the first one it takes.
Near zero error a decision can go either way in either run, and every decision that differs leaves the two
integrators 1/8 LSB apart for the rest of the response, which shows as a constant slope of about 0.1 ps a cycle
between the trajectories. In the CI run of a759f44, with the loop closed from the handover, the two runs took
different decisions before the step, and `step_error_pct` read 6.6%, 26.0% and 38.7% at tt, slow and fast.
`step_error_pct` is the largest difference between the two phase-error trajectories over the 24 cycles, as a
share of the step, from `::measure::step_error`. At that gear each decision moves the phase by about 0.75 ps,
and at tt the response crosses zero 17 cycles after the step and peaks 27 after it, so the 24 cycles take it
through its crossing and into its overshoot, well beyond its limit cycle. In a recurrence of that loop
(`tests/step_error.test`) a model with a 0.23 ps-a-cycle slope, half the fine gain or a fifth more gain reads
over 20% in the window, and one decision flipped near the crossing reads 10.5 to 11.4%; a model one cycle slow
reads 10.9%, a miss listed on `signoff/pending`. A run whose error does not fall by the step at the step's cycle, within a quarter, is an error, and a
loop with no feedback, with the wrong sign or with half the gain reads well over 20% (`tests/measure.test`). The
run writes `step_response.txt` with both trajectories.

## Figures

| Figure | Meaning |
|---|---|
| locked | lock judgement of the transistor run against the model |
| tie_pp_ps | peak-to-peak TIE of `clk_out0` against an ideal N x 250 MHz clock with a fitted phase, last 20 cycles |
| static_phase_error_ps | magnitude of the mean of fb less `clk_ref` at the detector, last 20 cycles |
| power_mw | mean supply power of the analog core, last 20 cycles |
| drift_against_model_ps | least-squares drift of the transistor error less the model's, last 20 cycles |
| decision_sign_changes | sign changes of the detector decisions over the run |
| rss_sample_margin_ps | least time between a reference edge at the first RSS flop and a clock edge of that flop |
| logic_lock_flag | the logic's own `lock` output over the last 20 cycles; it rises only after 64 counted reference cycles, so it reads 0 in a 20-cycle run whatever the loop does |
| calibration_correction_lsb | period in place less the model's at the held code, in fine LSB; t0 takes it |
| fine_unit_in_place_fs, fine_gain_in_place_ratio | fine gain in place, one unit, and against the local law's LSB |
| fb_after_output_ps, divider_delay_ps, rm_clk_delay_ps, code_reg_delay_ps | block delays in place that the model takes |
| calibration_cpu_s | CPU of the run in place |
| model_tie_window_pp_ps, model_tie_steady_pp_ps | the model's TIE over the same window and in its settled run |
| rate_ns_per_cpu_min | simulated ns per CPU minute of the transistor run |
| bbpd_offset_ps, fb_skew_ps | detector offset that every model run takes, and the `fb`/`fb_b` skew, on transistors at the corner |
| bbpd_offset_cpu_min | CPU of the offset run |
| bench_cpu_min | CPU of the whole bench, the offset run and the run in place included |
| step_error_pct | step bench: largest difference of transistor and model error after the step, share of the step |
| step_shown_ps, model_step_shown_ps | step bench: the fall of the error at the step's cycle in each run |

The run also writes `lock_transient.txt`, the error, the RSS margin and the decision of every cycle on transistors
and in the model, from which `make loop` draws `doc/plots/lock_transient.png`.
