# Phase spacing set by the output buffers

The `phases` bench at slow read a worst adjacent spacing error of 5.08 ps over its 20 seeds (seed 199), against the
3 ps of the `phase_spacing` row, with eleven seeds over 3 ps and 0.027 ps without mismatch (`phases` bench at slow,
before commit fbfe82b).

The ring is not the cause. Most of the error is the output buffer's 2-fin input inverter at 20 nm, whose switching
point moves with its thresholds (21 mV sigma) along the ring node's slow edge, and the later stages add about 1 ps
each. The breakdown by device group is in `doc/phases.md`.

Larger and longer buffers were tried on a copy of the buffer netlist, under the same 20 seeds and bench:

| out_buf fins | Code for 4 GHz at slow | `spacing_error_ps` | Worst seed |
|---|---|---|---|
| 2, 4, 8, 16 at 20 nm (before) | setting 6, coarse 6, mid 6, fine 26 | 5.08 | 199 |
| 4, 8, 16, 32 at 40 nm | setting 6, coarse 6, mid 4, fine 30 | 3.06 | 199 |
| 8, 16, 32, 64 at 40 nm | setting 6, coarse 6, mid 1, fine 28 | 2.12 | 199 |

`cells/out_buf.sch` now has 8, 16, 32 and 64 fins at 40 nm, which meets the row with 0.9 ps to spare (commit
fbfe82b, `doc/phases.md`). Its larger input takes five mid steps of capacitance from the ring node, and 4 GHz stays
in the middle of setting 6's coarse range.
