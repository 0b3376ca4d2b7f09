# Code register bench: no operating point at slow-cold

At slow-cold (ss, 0.665 V, -40 °C, `cscale` 1.10) the `code_reg` bench stopped before its transient in the first
`make crossings`, run before commit 7c932cf. The operating point found a singular matrix at the inner nodes of the
fine-unit capacitor devices (`xfine0_1.n5` and others) and of one flop's qb pull-up (`xreg.xcoarse1.np4`), and gmin
stepping, source stepping and the transient fallback all failed, so `code_reg_bits` was not printed there. The
other four conditions ran.

The cause is the deck's start, not the register. At -40 °C the off devices around the floating nodes of the load
(the fine-unit control nodes between two open transmission gates) and of the dynamic flop stages conduct so little
that the operating point has no usable solution, as with the TSPC chains of `doc/notes/tspc-operating-point.md`.
The register's circuit was not changed.

The bench now starts the transient with `uic` and every flop in the start state of `doc/code_reg.md`. It then met
the row at slow-cold (6.4 CPU minutes, figures in `doc/crossings.md`, commit 9580967), and at tt it gave the
figures of the operating-point start within 0.1 ps and 0.1 mV.
