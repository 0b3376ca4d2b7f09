# RSS mux: selector hazard on a sel change

The first `rss_mux` picked `cur = c_sel` and `nxt = c_(sel+1)` with two one-hot pass-gate selectors and made
`rm_clk = cur & !nxt` (54 devices). Working the sel change through cycle by cycle at N = 14 and 16 (not simulated) showed a hazard: `upd_clk`
rises while the falling wave of the copies is still running, so the old pair can be high while the new pair is
already low. Both selector outputs then fall together, `nxt` reaches the NOR at once and `cur` one inverter later,
and `rm_clk` gives a runt pulse of about one inverter delay (the opposite case, old pair low and new pair high, is
covered by the same inverter). The fix is to form every pulse `p_k = c_k & !c_(k+1)`
before the selection, in two four-branch AND-OR-invert halves and a NAND (68 devices). A falling wave never
raises any `p_k`, because `c_k` always falls a period before `c_(k+1)`, so a sel change between pulses cannot
reach `rm_clk` whatever its timing.
