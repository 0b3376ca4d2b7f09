# CI time with the transistor benches

The clean-clone CI run of commit 5638151 took about 79 minutes on 8 cores, with 469 single-thread bench minutes.
Three benches ran over their budgets a corner: `model` 38 to 40 minutes (35), `loop` 44 to 62 (46) and `step` 61
at tt (50). The `loop` bench's transistor runs take 34 to 51 minutes, because every reference edge is paced at
1 ps and the fast corner runs at 2 ps (`doc/notes/loop-time-step.md`).

The `step` bench stopped early at slow and fast in that run, so it cost 13 to 17 minutes there. Run through, its
135 ns of transistor run would take about 55 minutes at slow and 75 at fast at the rates of the `loop` bench, and
CI would then exceed 90 minutes. Moving tt and slow to a 2 ps step, which the step-size check asks for
(`doc/notes/loop-step-size.md`), would add about a quarter to both transistor benches.

Not cut yet. The costs are the DCO sweep and the calibration that each of `loop` and `step` repeats (about 12
minutes a corner) and the transistor run itself, where device evaluation dominates.
