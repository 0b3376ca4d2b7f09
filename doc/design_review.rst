Design review
=============

The design went through six reviews: one before any design work, one before the first loop closed, one of the
first closed loop's netlists, benches, waveforms, logic and model, one of the loop at the three corners, one
of the model with its block figures, run on a host 2.7 times slower, and one of the parasitics, spur and bandwidth
figures. Each worked its findings as concrete failing cases by reading and arithmetic. The tables keep the case, its severity,
the fix that went into the design, and the test or run that covers it. Where that test or run is not built yet,
the entry says so and the item stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A band search that counts ``fb`` over 32 cycles resolves 3.1% per count against a 2.6% band step, so
       many searches end in a band the fine array cannot reach and ``cal_fail`` trips falsely.
     - critical
     - Count ``clk_cnt`` (DCO divided by 4), a 3-step mid search replaces a fine search, a fine end stop returns
       to the search, ``cal_fail`` from reach.
     - ``logic`` bench cases R1_bands (5,611 starts over every band boundary at N = 14 to 18, every fit of
       the envelope: the chosen band reaches the target with 4 LSB to spare) and R1_cal_fail (targets 1%
       inside and outside the end bands), both passing.
   * - R2
     - Lock declared on short decision runs never rises with three cycles of latency, sigma-delta and RSS, and
       loss of lock fires every few microseconds.
     - critical
     - Lock from the counted frequency, the decision balance and a fine code off its stops; loss on a count
       error, a held end stop or a large balance; NDIV writes and a reference watchdog restart the search.
     - ``logic`` bench cases R2_pattern, R2_ndiv, R2_ref_stop and R2_lock_hold pass with the ring's measured
       126 fs (slow) and 99 fs (tt) of period jitter: a balance beyond ±48 drops lock only when it lasts 12 lock
       windows in a row, and R2_real_loss shows stuck decisions and a 0.25% DCO step still drop it within 260
       cycles (``doc/notes/logic-noise-lock-loss.md``).
   * - R3
     - Ideal coarse capacitors follow ``cscale`` while gate-capacitor units do not, so band overlap falls to 12%
       at the slow corner and the top band misses 4.5 GHz.
     - critical
     - Every bank is built from one FinFET gate-capacitor device, a 3-bit mid bank widens each band, overlap is
       measured at the codes the logic can reach.
     - ``dco`` bench at every corner in CI, overlap of every adjacent pair printed (36.8% at tt and slow and 36.9%
       at fast in the clean-clone CI run of 48a3129, ``doc/dco.md``). With every wire load doubled, in a sign-off of
       289f2a7 with ``wire_scale`` = 2 against the CI run of ac6cf3c, the range and overlap rows are met, at 36.74
       to 36.85% overlap (``doc/wire-doubling.md``), and ``make crossings`` on 9580967 meets them at slow-cold,
       fast-hot at low supply and with the capacitors 10% against the process, at 36.67 to 36.93%
       (``doc/crossings.md``).
   * - R4
     - With the proportional path alone the bandwidth looked like 3 MHz, but the integral zero and three cycles
       of latency give 8 to 10 MHz with peaking at a 2 MHz fine LSB.
     - critical
     - The mid bank frees the fine LSB from coverage, the LSB is set from the model's measured closed-loop
       bandwidth with the noise present.
     - ``model`` bench at every corner: ``bandwidth_mhz`` is the bandwidth in use, the loop linearised at the spread
       of its own error with the ring's measured period jitter and no tone, at all five N, each known within 10%;
       three 2 ps tone points at N = 16 check the linearisation and gate nothing (E4, G5). In the clean-clone CI run
       of ac6cf3c it read 5.45 MHz (N = 15) at tt, a miss, 4.17 MHz (N = 18) at slow, met, and was withheld at fast,
       where N = 14 is uncertain by 10.5% (``doc/model.md``); ``loop_bandwidth`` is listed.
   * - R5
     - A transistor run from a large phase error does not settle within any affordable window, so its TIE and
       static phase error come from the injected offset.
     - major
     - The model settles, and the transistors start from its settled state with 3 ps of error.
     - Superseded by L1: the transistors start in lock from the model's settled state with no added error, and
       ``model_start_window`` left ``signoff/pending`` with commit eaa53fe. The ``loop`` bench still prints
       ``model_tie_window_pp_ps`` beside ``model_tie_steady_pp_ps``; no document records their figures since.
   * - R6
     - ``early`` read on the edge that launches the next decision has a data-dependent latency and can go
       metastable.
     - major
     - One falling-edge flop in ``bbpd`` registers ``early_q``, and the logic reads only ``early_q``.
     - ``bbpd`` bench sweeps the input error from 0.05 to 50 ps in both signs at every corner, and the row
       ``detector_latency`` holds one fixed read latency (met at tt, slow and fast in the clean-clone CI run of
       ac6cf3c, ``doc/wire-doubling.md``). The points decided wrong all lie between zero and the detector's offset,
       -0.06, -0.89 and +0.17 ps at tt, slow and fast (``doc/bbpd.md``, recorded with commit 9010f72).
   * - R7
     - Consecutive 3-bit selections of a once-stepped LFSR are shifted copies, so updates never span the full
       1 ± 7/N.
     - minor
     - The PRBS steps three times per reference cycle.
     - ``logic`` bench case R7_selection: all 64 ordered pairs occur and the update intervals span exactly
       1 ± 7/N; passing, and a planted once-stepped PRBS (``tests/cases/logic_prbs_single_step.patch``) fails
       it in ``tests/logic_bench.test``.
   * - R8
     - A 6-bit fine field cannot hold 64.
     - minor
     - 7 bits.
     - ``logic`` bench case R8_code writes and reads CODE with fine 0, 37 and 64 and counts the units the DCO
       sees; passing.
   * - R9
     - Eight uniformly chosen copies lower the update spur by only 3 to 5 dB, so the 10 dB stretch row is
       probably out of reach.
     - minor
     - None now. The row stays a printed stretch.
     - ``model`` bench: ``spur_dbc`` with RSS on and off at N = 14 to 18 from the measured steps (S1), by the
       line-or-bound rule (E2). In the clean-clone CI run of ac6cf3c no 250 MHz bin with RSS on stands as a line at
       any N or corner, so ``rss_gain_db`` is withheld (``doc/model.md``); by analysis eight copies lower a line
       tied to the register clock by only 3.0 to 5.2 dB (E3), and ``rss_gain_stretch`` is listed.
   * - R10
     - At odd N ``fb`` is not 50% duty, which biases the sampling detector from large errors.
     - minor
     - Restart the divider on ``c0`` before phase acquisition.
     - ``model`` bench runs every N from reset through the sequencer, the divider restart included, at two
       start phases of the DCO, and prints the lock time of each.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The model's DCO holds only fitted code gains, so it has no source of reference spur and the spur row
       passes whatever the circuit does.
     - major
     - Measure the DCO phase disturbance at register clocking, code switching, divider and reference edges on
       transistors, and inject it into the model with RSS off and on.
     - ``model`` bench: the steps are fitted in its run of the core in place at a 1 ps step
       (``step_*_fs``), every later model run takes them, and ``spur_dbc`` and ``rss_gain_db`` come from runs
       with RSS on and off at N = 14 to 18. tests/model.test shows the injected steps move the edges by
       themselves; tests/measure.test gives the fit known steps of both signs
       (``doc/notes/calibration-paced-step-phase.md`` for the paced step's own 0.2 ps).
   * - S2
     - A slow supply or temperature drift in lock walks the fine code to its end stop and loss of lock reruns
       the mid search, dropping the transmit clock.
     - major
     - In tracking, step the mid bank by one near a fine end and offset the fine code by the measured step.
     - ``logic`` bench case S2_P2_drift: 3 or 4 handovers in each direction in every run with no loss of lock, and a
       worst phase error in lock of 1.7 to 3.7 ps noiseless and 29.7 ps with 126 fs of period jitter (logic bench of
       commit eda2e36, ``doc/logic.md``); the bench read 0 failures on the RTL of 03f9237.
   * - S3
     - Divide-by-5 is never run on transistors, so N = 14, 15, 17 and 18 can miscount unseen.
     - major
     - Clock the transistor divider at N x 250 MHz for all five N at each corner.
     - ``divider`` bench, all five N, at every corner in CI as the row ``divider_ratios`` (met in the clean-clone CI
       run of ac6cf3c and at the four crossings of ``doc/crossings.md``), with a planted modulus-gate slip that it
       must catch. The model runs all five N from reset, and ``locked`` counts N output edges in every cycle of the
       transistor loop at N = 16; a transistor loop at the other N is not built (``locked_all_ratios``, listed).
   * - S4
     - Acquisition can hang when the mid search leaves the target near a fine end stop.
     - major
     - Allow 256 cycles at an end stop before lock, and step the gear down after a clipped window whose
       decisions changed sign.
     - ``logic`` bench case S4_end_stop: targets 3 to 6 LSB from either end of the whole range lock; passing.
   * - S5
     - At the final gear a short transistor run corrects too little to prove the loop gain or the sign of
       correction, and ``locked`` accepts an error that never moves.
     - major
     - Run ``step`` at a higher gear, and make ``locked`` require the initial error to cross zero.
     - ``locked`` needs two sign changes of the decisions and under 1 ps of drift against the model from a start in
       lock (L1). The ``step`` bench (``benches/loop.tcl step``) runs a 20 ps reference step at Kp 1 and Ki 1/8 LSB
       on transistors and in the model from one state, and the row ``model_agreement`` bounds ``step_error_pct`` at
       20%: 1.24, 0.76 and 2.77% at tt, slow and fast in the clean-clone CI run of ac6cf3c
       (``doc/wire-doubling.md``).
   * - S6
     - 64-cycle mid counts can leave the target outside the fine range.
     - major
     - Count 128 cycles in all three mid steps, threshold half a mid step from the target.
     - ``logic`` bench case S6_P4: after the mid search every target lies at fine 10.1 to 57.2 at N = 14 over
       the envelope; passing. The probes sit half a count from the threshold
       (``doc/notes/logic-mid-search-bias.md``).

Review of the first loop
------------------------

The third review read the first closed loop's netlists, benches, waveforms, logic and model, and then the revised
design once more. It worked cases from the committed files and plots with cycle recurrences and probes of the
measurement code; no circuit was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The ``loop`` bench judged lock on a window that still held its start: the transistor error climbed from
       -3.6 to +2.8 ps over all 24 cycles, and a 0.28 ps-a-cycle ramp with no feedback reads locked, 5.3 ps
       of TIE and 0.2 ps of static phase error.
     - critical
     - The transistors start in lock from the model's settled state with no added error, after an in-place
       calibration of the integrator; ``::measure::lock_judgement`` needs N edges every cycle, the error within
       15 ps, two sign changes of the decisions and under 1 ps of drift of transistor less model over the last
       20 cycles. TIE and static phase error are printed only when it holds.
     - ``tests/measure.test``: an open-loop ramp, a wrong-sign loop, a 10 ps offset the model lacks and the first
       build's recorded trajectory (``tests/cases/loop_first_build.txt``) all read 0, and a correct loop at every
       phase of its limit cycle reads 1. The ``loop`` bench at 2 ps first read 1 at tt and fast and 0 at slow, where
       the model lacked the detector's offset (``doc/notes/loop-slow-drift.md``). Since the model takes it (C2), the
       bench reads 1 at tt, slow and fast, with drifts of +0.36, -0.07 and -0.58 ps in the clean-clone CI run of
       6e5112c (``doc/loop.md``), and the row ``lock_corners`` is met at all three in that of ac6cf3c
       (``doc/wire-doubling.md``).
   * - L2
     - TIE and spur extraction read a 2 GHz clock judged at 4 GHz, a clock missing every fourth edge, or two
       edges as a small TIE.
     - major
     - Every TIE, spur and transfer window must hold one edge a cycle of the expected clock and as many edges
       as its span holds cycles.
     - The three cases and three more are tests in ``tests/measure.test`` that must fail; they do.
   * - L3
     - ``spur_dbc`` and ``rss_gain_db`` came from the code path alone, so the spur row passed whatever the
       circuit does.
     - major
     - Neither is printed until the measured disturbances are in the model (S1).
     - ``spur_dbc`` is printed at every corner from the measured steps (S1) by the line-or-bound rule (E2).
       ``rss_gain_db``, a stretch row, comes only from two lines and is withheld at every corner in the clean-clone
       CI run of ac6cf3c (R9).
   * - L4
     - The noiseless bandwidth depends on the test amplitude and moved between two runs.
     - major
     - Measure at two amplitudes with the DCO noise present; a difference over 10% withholds the figure.
     - ``model`` bench measures at 2 and 4 ps at N = 14, 16 and 18 with the ring's period jitter measured at
       the corner, and prints the difference. Revised in the review of the corners: a bang-bang detector's
       gain falls as the test widens its input error, so the amplitudes differ by nature, and the 10% test is
       replaced as in C4.
   * - L5
     - Only the DCO was fitted at the corner; the model's divider delay, clock phases, detector offset and
       ``fb_b`` skew were not the circuit's.
     - major
     - Every block figure measured at the corner in the same script run and passed to the model.
     - The DCO law, the PVT scales, a local fit where each N settles and the mid step come from the corner in the
       same run, and since C2 so do the detector's offset, which holds the effect of the ``fb_b`` skew, and the
       delays of ``fb``, ``rm_clk`` and the code registers (``doc/model.md``, "Block delays from the core"). The
       divider's duty, which nothing in the loop reads, is not taken (D5), and ``model_block_figures`` has left
       ``signoff/pending``.
   * - L6
     - A 4 ps maximum step lengthens the period by 0.13%, and the calibration absorbs only its mean.
     - major
     - Keep 4 ps only if one run at 2 ps moves the trajectory by under 0.5 ps. Revised in the review of the
       corners: the 0.87 ps largest difference is one decision flip, not an error of the step, but 4 ps also
       ran the DCO's period 0.12% long, so 2 ps stays.
     - One ``loop`` run at tt with 2 ps: 0.02 ps mean and 0.87 ps largest difference per cycle against 4 ps.
       CI runs the ``loop`` and ``step`` benches at 2 ps at every corner (``doc/notes/loop-step-size.md``).
   * - L7
     - The code registers held their outputs dynamically for up to 5.7 ns, with 71 mV of droop after 4 ns at
       slow; a flipped coarse bit moves the DCO by a band.
     - major
     - Static flops (``cells/code_dff.sch``) with a clock-gated keeper fed from its own inverter; the PVT and
       band bits, which change only during the searches, in static latches (``cells/code_latch.sch``).
     - ``code_reg`` bench at 6 and 2 ns spacing with the DCO's cells as loads at every corner, and once at
       fast-hot outside CI: at most 8.8 mV of droop after 6 ns (``doc/code_reg.md``). ``make crossings`` runs
       it again at slow-cold, fast-hot at low supply and with the capacitors 10% against the process
       (``doc/crossings.md``); its deck now starts from the flops' start state, because at slow-cold the
       operating point had no solution (``doc/notes/crossings-code-reg-cold-start.md``).
   * - L8
     - The unregulated ring runs at 0.71 to 1.38 times its typical frequency over the corners, so no code
       reaches the range at slow or fast.
     - critical
     - PVT bank of driver and cross-coupled legs, 2.4:1 in eight settings, found by a counted search.
     - ``dco`` bench, clean-clone CI run of 48a3129: 1.85 to 7.43 GHz at tt, 1.37 to 5.42 at slow, 2.33 to 9.80 at
       fast, 36.8 to 36.9% overlap (``doc/dco.md``). The range and overlap rows are met with the wires doubled
       (``doc/wire-doubling.md``) and at the four crossings (``doc/crossings.md``).
   * - L9
     - The transistor deck's ``uic`` start stopped with a time step too small at 34 ps at the fast corner.
     - major
     - A 150 ps held start with gear integration, whose core node voltages start the trap run.
     - ``loop`` bench at fast gets through the start and the calibration; the later stops on the detector's
       evaluation are taken out by paced steps (``doc/notes/loop-time-step.md``).
   * - L10
     - The detector bench drove ``fb`` and ``fb_b`` without the divider's skew.
     - minor
     - Drive them from two flops as the divider does.
     - ``bbpd`` bench at every corner prints ``offset_ps`` (-0.06, -0.89 and +0.17 ps) and ``fb_skew_ps``
       (4.6, 5.7 and 3.7 ps at tt, slow and fast); the skew moves the offset by far less than half its size.
   * - L11
     - The RSS first flop's in-lock sampling margin was never printed.
     - minor
     - Print it every cycle.
     - ``loop`` bench prints ``rss_sample_margin_ps`` and the margin of every cycle in ``lock_transient.txt``:
       at least 59 ps at tt and 54 ps at slow.
   * - L12
     - The code and select lines came from ideal bridges, and the logic's inputs loaded nothing.
     - minor
     - Kit-device stand-ins for the logic's cells.
     - Transistor deck: every logic output drives its line through an x2 inverter of kit devices, and
       ``clk_ref``, ``upd_clk``, ``early_q`` and ``clk_cnt`` each load a cell input.
   * - L13
     - The filter's gains could not exceed 1 LSB, and a Ki shift of 7 gave zero silently.
     - minor
     - Gains up to 16 LSB; shifts outside the table are refused.
     - ``tests/rtl/sear_ctrl_tb.sv`` checks the gear rules and the 16 LSB top gear; GEAR refuses shifts
       outside 0 to 6.
   * - L14
     - Presets were test-only ports, and ``12abc`` loaded as 12.
     - minor
     - Presets are register writes (CODE and STATE); a garbled start file is an error.
     - ``tests/rtl.test`` runs 13 bad start files from ``tests/cases`` and one missing file; each gives an
       ERROR line and unknown outputs.
   * - P1
     - A loop started 3 ps off at the final gear needs 20 to 26 cycles to cross zero, so a drift bound on the
       transistor error alone fails a good loop.
     - critical
     - Start in lock with no added error and bound the drift of transistor less model.
     - As L1. The ``step`` bench compares a 20 ps reference step at Kp 1 and Ki 1/8 LSB with the model;
       ``tests/measure.test`` shows that no feedback, the wrong sign or half the gain read over 20%. The row
       ``model_agreement`` read 1.24, 0.76 and 2.77% at tt, slow and fast in the clean-clone CI run of ac6cf3c (S5).
   * - P2
     - A mid step counted during the search is known only to 7 to 10 LSB, and a handover with 1 LSB of error
       costs lock.
     - major
     - MIDSTEP register in fine LSB with three fractional bits; the model writes 8 tm/tf from the corner's fit.
     - ``logic`` bench S2_P2_drift: 3 or 4 handovers in each direction without loss of lock, noiseless and with 126
       fs of jitter, on the typical, low_overlap and high_overlap fits with MIDSTEP at its reset value and on the
       typical fit with it written to the fit's own step (logic bench of commit eda2e36, ``doc/logic.md``).
   * - P3
     - The CPU budgets were short by 1.3 to 4 times.
     - major
     - Budgets recomputed, bands swept at one setting, CI bound 90 minutes on 8 cores.
     - CI log prints every bench's run time at every corner beside its budget.
   * - P4
     - A 32-cycle band count at N = 14 could leave the target 25 LSB past the chosen band.
     - major
     - Band search with 48-cycle counts, probed half a band step and half a count off the threshold.
     - ``logic`` bench S6_P4 and R1_bands at every band boundary at N = 14; passing.
   * - P5
     - Integrator windup at the top gears made acquisition take up to 670 cycles.
     - major
     - 16-cycle windows at the four top gears, 16-cycle PVT counts.
     - ``model`` bench runs every N from reset at two start phases: the worst lock time is 3.63, 3.77 and 3.56 µs at
       tt, slow and fast in the clean-clone CI run of ac6cf3c (``doc/model.md``).

Review of the corners
---------------------

The fourth review read a clean-clone CI run of the design with the PVT bank, the sequencer, the Verilator logic
bench, the DCO noise and the ``step`` bench: its netlists, trajectories, step responses, model transfers and open
items. A second reader then checked the revised budgets by arithmetic. The rows below are those that this
revision answers; the others stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - CI took 127.5 minutes on a clean clone against the 120-minute limit, with 784 CPU minutes of benches:
       ``step`` 92 to 99, ``loop`` 72 to 80 and ``model`` 50 to 53 a corner, three quarters of it transistor
       runs at 1.65 to 1.76 simulated ns a CPU minute.
     - critical
     - Budgets a corner of dco 10, model 30, loop 60 and step 65 CPU minutes. The model DCO's steps end just
       past its divider clock's edges and its output edges are read from its phase, which takes 57% of the
       Newton iterations out of a model run. The ``loop`` bench compares 20 cycles, the calibration averages
       one reference cycle, the ``loop`` and ``step`` benches find their code by a short search and split their
       DCO sweeps in two, and the unit tests run beside the sign-off. Shorter 1 ps windows around the
       reference edges were tried and not kept, because they moved the ``step`` figure
       (``doc/notes/loop-update-step.md``).
     - CI log's CPU table. The clean-clone run of 06d6354 took 48 minutes with 333 minutes of benches and
       ``step`` at 40 to 44 CPU minutes a corner, but that of a759f44, on a host half as fast, ran the spec
       items in 89.5 minutes with 593 minutes of benches and ``step`` at 75.5 to 82.6, so ``ci_time`` stands
       on ``signoff/pending`` (``doc/notes/ci-time.md``).
   * - C2
     - At slow the detector's decisions stayed at one value for 18 cycles while the transistor error walked to
       about -1 ps, the detector's -0.89 ps offset, and turned there; the model, with no offset, flips at zero,
       so the drift against it read -2.8 ps and ``locked`` 0.
     - major
     - Every bench measures the detector's offset on transistors at its corner (the ``bbpd`` bench's
       bisection) and the delays of ``fb``, ``rm_clk`` and the code registers in a run of the whole core in
       place, and every model run takes them; the ``loop`` and ``step`` benches also take the fine gain in
       place, match the law's t0 to the period in place, and start both runs from one settled state.
     - ``loop`` bench, clean-clone CI run of 06d6354: ``locked`` 1 at tt, slow and fast, drift -0.18, +0.03
       and +0.29 ps (``doc/loop.md``); ``tests/model.test`` bbpd-offset-shift.
   * - C3
     - After the 20 ps step the transistor loop slewed faster than the model by a nearly constant 0.2 to 0.26
       ps a cycle, 26% of the step at tt and 20% at fast, and the figure moved with the start state.
     - major
     - The fine array's single-unit steps around the operating code agree with the fitted LSB within 2.5%, and
       so does the gain in place. The slope came from decisions near zero error before the step, which went
       differently in the two runs and left their integrators 1/8 LSB apart for each. Both runs now hold the
       logic at the handed-over state until the step's decision is the first one taken, and both start from
       one settled state of the model at the law matched to the period and fine gain in place
       (``doc/notes/step-start-decisions.md``).
     - ``step`` bench at every corner, clean-clone CI run of 06d6354: 1.1%, 0.8% and 1.3% at tt, slow and
       fast; ``tests/model.test`` release-held and matched-law.
   * - C4
     - The 10% agreement between 2 and 4 ps of modulation cannot hold for a bang-bang detector, and the
       transfer points were too noisy to judge 10% anyway.
     - major
     - ``bandwidth_mhz`` is the least-margin value of the six over N and both amplitudes. Each transfer point
       carries its uncertainty from the run's residual and the -3 dB frequency its own, which must stay under
       10%. The amplitude differences are printed and gate nothing.
     - ``model`` bench at every corner and ``tests/measure.test``. Over three modulation periods most of the six
       crossings were uncertain by more than 10% (``doc/notes/model-bandwidth-noise.md``). Since E4 and G5 the row
       takes the bandwidth in use at all five N, and ``loop_bandwidth`` stays listed because that figure misses
       (R4).
   * - C5
     - The jitter transfer peaks near 2 MHz at every corner, from the ratio of the final gains and three cycles
       of latency.
     - major
     - ``peaking_in_use_n*_db`` at each N and ``peaking_db``; the random-jitter estimate integrates through the
       linearised transfer (C8).
     - ``model`` bench: the loop in use peaks at 9.8, 11.1 and 9.1 dB at tt, slow and fast in the clean-clone CI run
       of ac6cf3c (``doc/model.md``); the tone runs of 06d6354 read 9.1, 11.7 and 11.5 dB.
   * - C6
     - The README's lock-transient plot was the first build's open-loop ramp, shown as the loop's lock.
     - minor
     - Drawn again from the current ``loop`` run at tt, which the README names.
     - ``doc/plots/lock_transient.png``, drawn by ``scripts/plot_lock.tcl`` from the tt ``loop`` run of
       e225722, whose title names it; its transistor loop and figures are those of the CI run of 06d6354.
   * - C7
     - The transistor runs print ``logic_lock_flag`` 0 beside ``locked`` 1 with no word why.
     - minor
     - The bench says, where it prints the flag, that the logic's lock needs 64 counted reference cycles and
       the run has 20; ``doc/loop.md`` says so too.
     - ``loop`` bench log.
   * - C8
     - The ring's noise estimate puts the DCO at -90.7 dBc/Hz at 1 MHz from 4 GHz with 0.70 mW, a figure of merit
       of -164.3 dB, within 1 dB of the thermal limit of an ideal CMOS ring (-165.2 dB at 300 K). Published rings
       sit 3 to 7 dB above it, so the estimate is likely optimistic.
     - major
     - The random-jitter estimate is built (``doc/model.md``, "Random jitter"). Still open: the impulse sensitivity
       function is to be checked with one injected, seeded noise current of known density at a ring node, and one
       stage's ``.noise`` densities against 4kT gamma gm, with the figure of merit stated beside the bound.
     - ``model`` bench prints ``rj_ps`` through the loop linearised at the spread in use: 1.98, 2.78 and 1.30 ps at
       tt, slow and fast in the clean-clone CI run of ac6cf3c, and the row ``random_jitter`` is met
       (``doc/model.md``). The two checks of the noise estimate are not run; ``dco_noise`` stands on
       ``signoff/pending``.
   * - V1
     - The first budgets (loop and step 45, model 20 CPU minutes) priced a transistor reference cycle at 1.25
       CPU minutes; at 1.65 to 1.76 simulated ns a CPU minute it costs about 2.4. The calibration was also
       described as eight cycles where the bench averages two.
     - critical
     - Budgets of C1, with the longest single bench budgeted as well as the total; the CI table prints every
       bench's CPU minutes against its budget; ``doc/loop.md`` describes the calibration, now over one reference
       cycle.
     - CI log's CPU table.
   * - V2
     - At the next gear (Kp 2, Ki 1/4 LSB) the 20 ps response crosses near cycle 14 and peaks near cycles 19 to
       22, because the three cycles of latency do not scale, and a constant slope error of 0.23 ps a cycle,
       as seen between transistors and model after the step at tt, builds to about 19% of the step there
       against 26% at Kp 1. The faster gear could pass a model that is off.
     - major
     - The ``step`` bench stays at Kp 1 and Ki 1/8 LSB, with 32 cycles then and 24 after the step since D2.
     - ``step`` bench.
   * - V4
     - A 10% bound on every transfer point cannot be met near 0.1 of transfer, and the real error sat in the
       1.5 MHz gap between the 3.5 and 5 MHz tones.
     - major
     - The uncertainty of the -3 dB frequency is bounded, with tones every 0.5 MHz from 3 to 5.5 MHz and one
       at 2 MHz for the peaking.
     - ``model`` bench.
   * - V5
     - No fine LSB brings the peaking under about 7 dB, and without a test tone the detector's gain runs about
       9% above the 2 ps reading.
     - major
     - The fine LSB stays set for 3.2 MHz at N = 16 typical. Holding the 2 ps reading under 4.6 MHz is not yet
       a check of the bench.
     - ``model`` bench.
   * - V3
     - Several modulation tones in one run add at the detector (at least 5 ps rms against 2 ps for one tone)
       and lower the bang-bang gain, which would pull the lowest bandwidth from 2.79 to about 1.9 MHz.
     - major
     - One tone a run.
     - ``model`` bench, one tone a run.

Review of the model's blocks
----------------------------

The fifth review read a clean-clone CI run of the design whose model takes the detector's offset, the block delays
and the fine gain in place from transistors at each corner, on an 8-core host where the whole transistor deck ran at
1.46 to 1.51 simulated ns a CPU minute: its trajectories, step responses, bandwidth runs and open items. A second
reader then checked the revised budgets against the specification and the limits alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - CI took 115 minutes on that host against the 120-minute limit, with 838 CPU minutes of benches: ``step``
       104 to 112, ``loop`` 71 to 78 and ``model`` 44 to 49 a corner. The ``step`` run alone, 133.8 ns, took about
       92 minutes on one thread, and the benches still to come cannot fit.
     - critical
     - Budgets at 1.4 simulated ns a CPU minute (dco 8, model 40, loop 75, step 90) and CI under 100 minutes there:
       the ``step`` window ends 24 cycles after the step (D2), the calibration in place takes 10.65 ns at N = 16
       in the ``loop`` and ``step`` benches and 7.8 ns in the ``model`` bench, every transistor bench prints its
       deck's rate, and the CI table converts each bench's CPU minutes to 1.4 ns a CPU minute.
     - CI log's CPU table and rates; ``doc/notes/ci-time.md``.
   * - D2
     - A 10 ps step would halve the step run, but one decision flipped near its zero crossing moves the
       trajectory by 2.0 to 2.4 ps, the 20% line, so a correct model would fail in 6 to 12% of handovers, and
       one more cycle of latency would read only 20 to 27%.
     - major
     - The 20 ps step at Kp 1 and Ki 1/8 LSB stays, with 24 compared cycles after it: at tt the response crosses
       zero 17 cycles after the step and peaks 27 after.
     - ``tests/step_error.test``: a 0.23 ps-a-cycle slope, half the fine gain and a fifth more gain read over
       20%, one flipped decision near the crossing under it; one more cycle of latency reads 10.9%, a listed
       miss on ``signoff/pending`` (``step_error_latency``).
   * - D3
     - The bandwidth stays withheld: most crossings lie next to a transfer point uncertain by over half its
       gain, and one point's seed-to-seed spread (0.40 to 0.92 at 4 MHz over nine periods) does not fall with
       the run's length; averaging seeds at every tone would cost 70 to 90 CPU minutes a seed a corner.
     - major
     - ``bandwidth_mhz`` is the linearised loop's: the detector's gain sqrt(2/pi)/sigma at the spread measured in
       each tone run, the fine gain fitted at that N and corner, the final gains and three cycles of latency, with
       its uncertainty from those measured quantities; the tone points every 0.5 MHz from 1.5 to 5.5 MHz are
       printed beside it and gate nothing; the bandwidth in use and the linearised peaking are printed.
     - ``model`` bench at every corner; ``tests/measure.test`` (first-order and one-cycle closed forms, the bench's
       loop against a transfer written out by hand, garbled inputs). The tone points were cut to three at N = 16 in
       G1, and the row took the bandwidth in use in E4.
   * - D4
     - ``spice/divider.spice`` said that the detector sees no skew between ``fb`` and ``fb_b``; the benches
       measure 4.6, 5.7 and 3.7 ps at tt, slow and fast.
     - minor
     - The comment states the skew and its cause, the flop's q falling one stage later than it rises.
     - ``loop`` bench's ``fb_skew_ps``.
   * - D5
     - ``model_block_figures`` stood pending over the divider's duty at each N, which neither the detector nor
       the logic reads.
     - minor
     - Taken off ``signoff/pending``, with the reason in ``doc/model.md``.
     - ``signoff/pending``.
   * - D6
     - A fault reruns its row's bench at every corner, so a circuit fault aimed at a model row reruns the
       ``model`` bench three times.
     - major
     - The ``model`` bench stops, with its figures printed, at the first run from reset that does not lock, and
       each run from reset ends 100 cycles after lock first rises.
     - CI log's CPU table. The disturbances are measured inside the calibration run, which holds three register
       clocks at a 1 ps step (11.35 ns for copy 1 against 7.8 ns), and the loop and step benches end their
       calibration at the latest clock of the held copy, not of copy 7.


Review of the parasitics
------------------------

The sixth review read a clean-clone CI run of the design with the ring's phase steps in the model, the
random-jitter estimate, the ``phases`` bench, the crossings and the doubled wires, on the faster host (3.42
simulated ns a CPU minute): its spur, jitter and bandwidth figures, its CPU time, corners and doubled wires. A
second reader then checked the revised budgets against the specification and the limits alone (G1 to G5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The sign-off took 52.2 minutes at 3.42 ns a CPU minute, about 128 at 1.4, over the 120-minute limit on
       the slower host before the flow and two faults are added. It ran 12 jobs for more runs than that, in row
       order, so the ``step`` run at fast, the longest chain, started 5.3 minutes late. The ``step`` run held a
       lead cycle and a tail cycle that no figure reads, and the CPU table converted the ``model`` bench by its
       1 ps calibration deck's rate, which understates it by about a quarter.
     - critical
     - One job a run of the sign-off (``::cpu_table::jobs``), so every run starts at once, with the ``step``
       runs at the highest priority, then ``loop`` and ``model``; the ``step`` run holds one cycle before the
       step and ends at its last compared edge; one host factor, from the ``loop`` and ``step`` decks' rates,
       converts every bench.
     - CI log's CPU table with each run's start and end; ``tests/cpu_table.test``; ``doc/notes/ci-time.md``.
   * - E2
     - ``spur_dbc`` printed the 250 MHz bin whatever its level: at N = 16 tt with RSS on it read -101.75 dBc,
       12 dB under the mean of the bins beside it, so the row was judged on noise, and ``rss_gain_db`` was the
       difference of two such bins. A 200-cycle window did not hold the PRBS's lines at 250 MHz ± k × 1.97 MHz.
     - major
     - ``::measure::spur_line``: the bin counts as a line only 10 dB above the mean of the 16 bins beside it,
       else the spur is that floor plus 10 dB; 254 cycles, two PRBS periods; ``rss_gain_db`` only from two lines,
       else withheld with its reason; the loop bench's transistor comparison by the same rule
       (``spur_agreement``).
     - ``tests/measure.test`` (a line 12 dB and one 8 dB over the floor, the worst in both orders, a raised
       floor); ``tests/model_spur.test`` (a 0.25 ps step at every register clock reads -59.5 dBc against
       -60.0, RSS lowers it by 3.57 dB against 3.87, a step at the reference edge is not lowered; a short run
       and a garbled edge file are refused).
   * - E3
     - The RSS stretch row cannot be met by this RSS: eight copies one DCO period apart keep
       abs((1/8) sum exp(-j 2 pi m / N)) of a line tied to the register clock, 5.2, 3.9 and 3.0 dB less at
       N = 14, 16 and 18, and leave a line tied to the reference edges alone.
     - major
     - The analysis is in ``doc/rss.md``; the pending reason states it with the best figure. Copies that span the
       reference period evenly are later work.
     - ``tests/model_spur.test``; ``signoff/pending`` (``rss_gain_stretch``).
   * - E4
     - The bandwidth row was judged on tone runs alone, while the loop in use at fast ran at 5.08, 6.62 and
       6.15 MHz at N = 14, 16 and 18 and the random jitter was formed with that loop.
     - major
     - ``bandwidth_mhz`` is the bandwidth in use at every N from 14 to 18, each known within 10%; three tone
       points at N = 16 check the linearisation and gate nothing. The row stands unmet on ``signoff/pending``
       with its figures until the fine LSB or a loop-gain trim holds it.
     - ``model`` bench at every corner; ``tests/measure.test`` (the linearised transfer).
   * - E5
     - The spur rested on an ideal supply. A ring moves with its supply by roughly f/VDD, so about 1.6 mV of
       ripple at 250 MHz would reach -35 dBc, and the sensitivity was not measured.
     - major
     - The ``dco`` bench prints the ring's supply sensitivity at the N = 16 code and the 250 MHz ripple that
       reaches -35 dBc at every corner.
     - ``dco`` bench; ``tests/dco.test``.
   * - E6
     - The ``dco`` bench's window 8 held 1.99 periods at slow, so with the wires doubled it held one edge and the
       range and overlap rows printed nothing; the setting sweep's window for setting 0 at slow held 1.64.
     - major
     - Every window holds at least 2.5 periods of the slowest frequency expected in it, times ``wire_scale``
       (``::dco::window_length``), and a failed window prints its edge times and swing.
     - ``tests/dco.test``; ``dco`` bench with ``wire_scale`` = 2 at slow.
   * - E7
     - The README said the random jitter is nearly all the ring's noise above the bandwidth, while 77% of the
       DCO's variance at tt lies between 2 and 5 MHz, where the loop peaks.
     - minor
     - The README says so; ``scripts/jitter.py`` prints the share (``rj_dco_peak_share_pct``) and the phase-noise
       table and plot carry the free-running ring.
     - ``tests/jitter.test``; ``doc/plots/phase_noise.png``.
   * - E8
     - The ``rss`` bench's one-hot select ring of TSPC flops lost its state at fast-hot in the 2 ns high phase
       of ``upd_clk``; the product drives ``sel`` from the logic's static flops.
     - minor
     - ``sel`` comes from the logic's output bank through bridges and kit inverters, as in the loop deck.
     - ``rss`` bench at every corner; ``make crossings``.
   * - G1
     - The ``model`` bench measured 51 to 54 CPU minutes a corner at the host factor against a budget of 35, and
       the ``step`` chain 95 at fast against 82, so the benches came to about 757 CPU minutes against 720.
     - critical
     - The ``model`` bench's 54 tone runs a corner are cut to three; budgets ``model`` 40 and the ``step``
       chain 88.
     - CI log's CPU table.
   * - G2
     - With every run started at once, 685 CPU minutes on 8 cores end near 100 minutes at 1.4, and the plan's own
       caps already exceeded its 100-minute line.
     - critical
     - The estimate is about 92 minutes of sign-off at 1.4; the 100-minute aim stays on ``ci_time`` until a run
       meets it.
     - CI log's CPU table and run times; ``doc/notes/ci-time.md``.
   * - G3
     - A layout fault that routes again cannot rerun in 10 minutes, and the model-row fault's rerun includes the
       8 ns calibration deck.
     - major
     - The layout fault is a slip in the flow's last stage, checked again on a copy of the routed database; the
       model-row fault fails lock at the first run from reset, where the ``model`` bench stops.
     - The model-row fault is the fine unit's capacitor drawn as an nfet (``tests/faults/fine_unit_nfet_cap.patch``),
       which turns the fine gain's sign. The ``model`` bench runs the sequencer from reset at N = 16 on the DCO law
       before any transistor run, and on a patched copy it found no lock there and stopped at tt, slow and fast
       after 5.3, 5.2 and 5.8 CPU minutes, under the load of other runs. The layout fault, the SDC without
       ``upd_clk``, is found by the flow bench's check of the SDC after synthesis, in 0.6 CPU minutes. The CPU
       table of ``make check`` prints each fault's rerun against 10 CPU minutes at the reference rate.
   * - G4
     - A floor given as the spur understates a hidden line by up to 10 dB, and a raised floor would hide one.
     - major
     - Without a line the spur is the floor plus 10 dB.
     - ``tests/measure.test`` (``spur-line-bound``, ``spur-line-raised-floor``).
   * - G5
     - Holding the tone bandwidths to 2 to 5 MHz as well adds test conditions the specification does not state,
       and N = 14, 16 and 18 do not bound N = 15 and 17, because the bandwidth in use is not monotonic in N.
     - major
     - ``bandwidth_mhz`` is the bandwidth in use at all five N with the spread's and the fine gain's
       uncertainties; the tone points gate nothing.
     - ``model`` bench at every corner.
   * - G6
     - Calibrated at one end of the temperature range, lock fell after 10 to 29 °C, as the mid bank spans 5% and
       the ring moves 25 to 34%.
     - major
     - Band handover, recovery gear, PVT probe at band 10.
     - ``model`` drift case.
