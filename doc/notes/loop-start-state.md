# Starting the transistor loop

Two things stopped the first runs of the whole transistor deck. The operating point failed, because a TSPC flop
whose clock is low holds its state on a node that only off devices touch, so the deck has no DC solution. The
deck now starts with `uic`, with `b` precharged and `qb` set on every flop, and the code registers holding the
handed-over code. The detector's flop runs on the inverted reference, which is high at the start, so its node
`a` is set too.

The second was the period. A start from the model's code with the DCO at another frequency drifts by several
picoseconds per cycle, which the final gear cannot pull back within the run. The bench therefore runs the whole
deck once with the logic held in preset, scales the model to the period measured there, settles the model again,
and repeats when the settled band or mid code moves. The reference edge is then placed from the calibration's
feedback edge so that the first compared edge is 3 ps early.
