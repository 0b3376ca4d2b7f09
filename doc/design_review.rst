Design review
=============

The plan went through two reviews, before and during the first build, which worked each finding below as a
concrete failing case by reading and arithmetic. The table keeps the case, its severity, the fix that went into the plan or the design, and the
test or run that covers it. Where that test or run is not built yet, the entry says so and the item stands on
``signoff/pending``.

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
     - Logic bench over every band, N and corner fit. Not built yet (the searches and the sequencer are later
       work); listed.
   * - R2
     - Lock declared on short decision runs never rises with three cycles of latency, sigma-delta and RSS, and
       loss of lock fires every few microseconds.
     - critical
     - Lock from the counted frequency, the decision balance and a fine code off its stops; loss on a count
       error, a held end stop or a large balance; NDIV writes and a reference watchdog restart the search.
     - Logic bench cases for lock, NDIV changes and a stopped reference. Not built yet; listed.
   * - R3
     - Ideal coarse capacitors follow ``cscale`` while gate-capacitor units do not, so band overlap falls to 12%
       at the slow corner and the top band misses 4.5 GHz.
     - critical
     - Every bank is built from one FinFET gate-capacitor device, a 3-bit mid bank widens each band, overlap is
       measured at the codes the logic can reach.
     - ``dco`` bench at every corner in CI, overlap of every adjacent pair printed; the three-corner figures are
       in ``doc/notes/dco-band-overlap.md``. The wire-doubling run and the slow-cold and fast-hot crossings are
       not run yet; listed.
   * - R4
     - With the proportional path alone the bandwidth looked like 3 MHz, but the integral zero and three cycles
       of latency give 8 to 10 MHz with peaking at a 2 MHz fine LSB.
     - critical
     - The mid bank frees the fine LSB from coverage, the LSB is set from the model's measured closed-loop
       bandwidth with the noise present.
     - ``model`` bench prints the closed-loop bandwidth at N = 14, 16 and 18 at every corner (4.46, 4.18 and
       5.75 MHz at tt with 2 ps of reference modulation), and the row takes the one nearest a limit, so
       N = 18 misses 5 MHz; listed. The run
       with the DCO noise present is not built yet; listed.
   * - R5
     - A transistor run from a large phase error does not settle within any affordable window, so its TIE and
       static phase error come from the injected offset.
     - major
     - The model settles, and the transistors start from its settled state with 3 ps of error.
     - ``loop`` bench prints the model's TIE from the transistor run's start and window beside the model's own
       steady-state TIE. At tt they read 3.4 and 1.3 ps, so the 24-cycle window still holds the start transient
       and the 1 ps check is not met; listed as ``model_start_window``.
   * - R6
     - ``early`` read on the edge that launches the next decision has a data-dependent latency and can go
       metastable.
     - major
     - One falling-edge flop in ``bbpd`` registers ``early_q``, and the logic reads only ``early_q``.
     - ``bbpd`` bench sweeps the input error from 0.05 to 50 ps in both signs at every corner, and the row
       ``detector_latency`` holds one fixed read latency. The two smallest errors fall inside the detector's
       0.2 to 0.3 ps offset and are decided by it.
   * - R7
     - Consecutive 3-bit selections of a once-stepped LFSR are shifted copies, so updates never span the full
       1 ± 7/N.
     - minor
     - The PRBS steps three times per reference cycle.
     - RTL bench checks that all 64 ordered selection pairs occur. The model's histogram of update intervals
       is not built yet.
   * - R8
     - A 6-bit fine field cannot hold 64.
     - minor
     - 7 bits.
     - The register block is not built yet; the RTL bench decodes codes 0 and 64.
   * - R9
     - Eight uniformly chosen copies lower the update spur by only 3 to 5 dB, so the 10 dB stretch row is
       probably out of reach.
     - minor
     - None now. The row stays a printed stretch.
     - ``model`` bench prints ``rss_gain_db``.
   * - R10
     - At odd N ``fb`` is not 50% duty, which biases the sampling detector from large errors.
     - minor
     - Restart the divider on ``c0`` before phase acquisition.
     - Model acquisition at N = 15 and 17 from the restart. Not built yet; listed.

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
     - Not built yet; listed. ``doc/model.md`` says plainly that the model's spur is the code path alone.
   * - S2
     - A slow supply or temperature drift in lock walks the fine code to its end stop and loss of lock reruns
       the mid search, dropping the transmit clock.
     - major
     - In tracking, step the mid bank by one near a fine end and offset the fine code by the measured step.
     - Not built yet (tracking handover is part of the sequencer); the rule is in the plan of the logic and
       the case is listed.
   * - S3
     - Divide-by-5 is never run on transistors, so N = 14, 15, 17 and 18 can miscount unseen.
     - major
     - Clock the transistor divider at N x 250 MHz for all five N at each corner.
     - ``divider`` bench, all five N, at every corner in CI as the row ``divider_ratios``, with a planted
       modulus-gate slip that it must catch. Folding the count into ``locked`` and the model at all five N are
       not built yet; listed.
   * - S4
     - Acquisition can hang when the mid search leaves the target near a fine end stop.
     - major
     - Allow 256 cycles at an end stop before lock, and step the gear down after a clipped window whose
       decisions changed sign.
     - Not built yet (gear shifting); the rule is in the plan of the logic and the case is listed.
   * - S5
     - At the final gear a short transistor run corrects too little to prove the loop gain or the sign of
       correction, and ``locked`` accepts an error that never moves.
     - major
     - Run ``step`` at a higher gear, and make ``locked`` require the initial error to cross zero.
     - ``locked`` requires the initial 3 ps error to cross zero, which it does at cycle 12 at tt. The ``step``
       bench is not built yet; listed.
   * - S6
     - 64-cycle mid counts can leave the target outside the fine range.
     - major
     - Count 128 cycles in all three mid steps, threshold half a mid step from the target.
     - Not built yet (mid search); the rule is in the plan of the logic and the case is listed.
