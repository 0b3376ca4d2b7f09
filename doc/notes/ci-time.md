# CI time with the transistor benches

The clean-clone CI run of commit 5638151 took about 79 minutes on 8 cores with the `step` bench stopping early at
slow and fast. Run through, a landing of the same design took 117 minutes, close to the 120-minute limit.

Two things set that time. signoff takes its jobs in the order of the specification's rows, eight at once by
default, so the three `step` runs, the longest, queued behind the DCO, model and loop runs and the fast one
started about 40 minutes in. And the fast corner already ran at 2 ps, so its `step` run alone took 76 CPU
minutes.

Three changes went in:

- `make check` runs signoff with twelve jobs on the eight cores, so the model, loop and step runs of all three
  corners start at once and share the machine.
- The block benches run at the cost of what they measure (divider lanes one a run, step ceilings from the clock
  period, runs ending after the last measure), which takes 20 to 78% off each, and halves the divider fault's
  three reruns.
- The CI log prints the CPU minutes that each command bench reports, since wall minutes run long while twelve
  jobs share eight cores.

Moving the `loop` and `step` benches to 2 ps at every corner (`doc/notes/loop-step-size.md`) adds about a quarter
to their tt and slow runs, but not to the longest job, the fast `step` run. Each `step` run now takes 73 to 78
CPU minutes on a loaded machine, most of it 135 ns of transistor run at about 2 simulated ns per CPU minute, and
that sets the floor of the sign-off's time.

The clean-clone CI run of commit 26b5dca, with these changes and every transistor run at 2 ps, took 113
minutes, over the 90-minute target: 6 before the sign-off, 104 for the spec phase and 4 for the planted faults
(8 before). Its benches took 697 minutes, the `step` runs 79 to 85 CPU minutes each and the `loop` runs 65 to 69.
With twelve jobs the model runs shared the cores with the transistor runs for their first hour, so every job ran
slower and the `step` runs ended at the end of the spec phase. The model bench now runs at a lower priority
(`nice`), so that the six transistor runs keep a core each and the model runs take what is left; that change has
not been through a CI run yet.

One lever is left. The 1 ps windows were needed against runs that stopped on the reference source's corners,
which the smooth reference now removes, so a run at 2 ps without them may hold and would take about a sixth off
every transistor run.
