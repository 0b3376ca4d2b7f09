# Short benches timed out behind the transistor runs

**Failure.** With one job a run, the clean-clone CI run of ddd55cc ended in SIGNOFF FAIL: the `dco`, `phases`
and `bbpd` benches and the `code_reg` deck had not finished after 30 minutes at any corner, so the range,
overlap, spacing, latency and register rows printed nothing.

**Cause.** Every run started at once, and the `step`, `loop` and `model` runs, at nice -15, -10 and -5, held
all eight cores for about 35 minutes. The short benches, at nice 5 or at signoff's own priority, got almost no
CPU in that time, and signoff gives a bench 30 wall minutes unless its entry says otherwise.

**Fix.** Every bench in `signoff/sear.toml` may take 150 minutes. The short benches still run after the
transistor runs, which keeps the longest chain on a core of its own. The plain decks print no CPU time, so the CI table counts their wall
minutes, most of which is waiting. ngspice's "Total analysis time" was tried in their place, and in the clean-clone
CI run of ac6cf3c it read 30 to 39 minutes for decks that take a few CPU minutes on an idle machine, so it is elapsed time and
was taken out again.
