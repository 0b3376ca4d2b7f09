# Handover offset from the MIDSTEP default

In the logic bench (case S2_P2_drift) a slow drift of the DCO period made the tracking hand the fine code over to
the mid bank, and lock fell 0.24 us after some of the handovers. MIDSTEP comes out of reset at 256, a mid step of
32.0 fine LSB, while the banks give 32.4 to 32.5 LSB (32.1 to 32.8 in the bench's envelope). Each handover then
leaves 0.4 to 0.8 LSB of frequency error, which the integrator at 1/64 LSB a cycle takes 26 to 51 cycles to
remove, and the one-sided decisions over that time push the 64-cycle balance past 48. With MIDSTEP written to 259,
a start at the typical fit drifting at the same rate handed over seven times with 1.6 ps of phase error at worst
and no loss of lock. The reset value should be the `dco` bench's mid step.

MIDSTEP now resets to 260 (32.5 LSB), the mid step that the `dco` bench measures at every corner.
