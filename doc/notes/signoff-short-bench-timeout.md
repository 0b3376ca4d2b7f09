# Short benches timed out behind the transistor runs

**Failure.** With one job a run, the clean-clone CI run of ddd55cc ended in SIGNOFF FAIL: the `dco`, `phases`
and `bbpd` benches and the `code_reg` deck had not finished after 30 minutes at any corner, so the range,
overlap, spacing, latency and register rows printed nothing.

**Cause.** Every run started at once, and the `step`, `loop` and `model` runs, at nice -15, -10 and -5, held
all eight cores for about 35 minutes. The short benches, at nice 5 or at signoff's own priority, got almost no
CPU in that time, and signoff gives a bench 30 wall minutes unless its entry says otherwise.

**Fix.** Every bench in `signoff/sear.toml` may take 150 minutes. The short benches still run after the
transistor runs, which keeps the longest chain on a core of its own. The plain decks print ngspice's analysis
time after each run, and the CI table adds those up, because their wall minutes were mostly waiting.
