# TSPC output glitch on a held high qb

The first cut of `tspc_dff` (3-fin evaluate stack, clocked device on top of the qb pull-down) let q rise by 0.2 V
at every rising clock edge while d and q stayed low, at the slow corner with a fan-out of four. The cause is the
precharged node b: when the clock rises, b is still high for the few picoseconds that the evaluate stack needs to
pull it down, so the qb pull-down conducts and qb dips to 0.2 V. The fix is a 4-fin evaluate stack and the b-gated
device placed on top of the qb pull-down with the clocked device at the foot. q now moves by 16 mV (slow corner,
4.5 GHz, fan-out of four, toggling deck), while qb itself still dips to about 0.42 V, so loads that must not see
the dip take q.
