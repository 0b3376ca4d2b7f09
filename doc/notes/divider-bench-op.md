# Divider bench: no operating point

The first divider bench stopped before the transient with "Transient op failed, timestep too small". The TSPC output nodes float while the clock is low, so the DC matrix was singular at time zero. The bench now starts with `uic`: every node begins at 0 V, the circuit settles within the first clock cycles, and restart puts the divider in its known state before anything is measured.
