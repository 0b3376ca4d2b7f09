# Code latch lost a high write at slow-cold

The first `code_latch` had one fin on each side of its pass gate and its feedback inverter at 20 nm. In DC runs of
one latch outside the benches, driven from the output stage of an x2 cell, a high d did not flip it at slow-cold
(ss, 0.665 V, -40 °C) at all.

Writing a 1 is a fight between the pass gate's p side and the feedback's n device, which still holds the old low
until qb flips. At slow-cold the 1-fin p side lost that fight. With the feedback at 40 nm the latch flipped, but
only because qb moved, and with qb held at its old level `store` stayed 21 mV short of the storage inverter's trip
point.

The p side of the pass gate now has two fins and the feedback 60 nm. With qb held, `store` ends at least 119 mV
past the trip point at tt, slow, fast, slow-cold and fast-hot (cell of commit afe93aa), and the `code_reg` bench
prints the latch's write margin at every corner (`latch_write_margin_ps`, `doc/code_reg.md`).
