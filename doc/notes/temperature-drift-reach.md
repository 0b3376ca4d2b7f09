# Lock lost when the temperature moves after calibration

The `model` bench's drift case calibrates from reset on the DCO law fitted at one end of -40 to 125 °C, at the
corner's process and supply, and then moves the law to the other end's fit over a million reference cycles (33 °C
in 800 µs). With tracking handing the fine code over to the mid bank alone, every run lost lock, the first after
10 to 29 °C at tt, slow and fast.

The cause is reach. At a fixed code the ring's period moves by 25 to 34% from -40 to 125 °C (the laws of the
drift case at every corner), while the fine array and the mid bank together span about 290 fine LSB, 5%. Once
the mid code reached 0 or 7 the fine code held an end stop and lock fell.

Three changes were run on the same laws with the event-driven loop of the logic bench, N = 14 to 18 both ways.

| Attempt | Least temperature change at the first loss, tt / slow / fast | Worst phase error in lock |
|---|---|---|
| Band handover at mid 0 and 7, BANDSTEP 25.5 LSB | 110 / 76 / 10 °C | 118 ps |
| BANDSTEP 26.4 LSB | 110 / 76 / 108 °C | 40 ps |
| PVT probe moved from band 8, mid 4, fine 16 to band 10, mid 2, fine 0 | 117 / 115 / 132 °C | 41 ps |

At fast the first attempt lost lock right after band handovers. BANDSTEP was 2 LSB short of the law's band step
less five mid steps, and at the final gear the integrator took about 130 cycles of one-sided decisions to take it
up. The transistor DCO's offset varies by 3.7 LSB over the pairs of adjacent bands (`dco` bench), so no single
value fits every handover. Tracking now runs at gear 4 for 64 cycles after a band handover, which takes up 2 LSB
in about 16 cycles, and BANDSTEP resets to the mean of the transistor offsets. On the laws of the third attempt
this kept the same reach with a worst phase error in lock of 28 ps, and every loss came at an end of the coarse
range.

The full range is out of reach with a fixed PVT setting. One direction needs the 25 to 34%, and the coarse range
at one setting spans a period ratio of 1.54 to 1.63. Which direction is needed depends on the temperature at
calibration, which the logic does not know. A target centred in the coarse range keeps about 24 to 28% each way,
and the PVT setting places it only within one PVT step (9 to 19%) of the centre. The probe at band 10, mid 2 puts
the target's window where the least reach over N and corners is largest. Handing over between PVT settings would
need the ratio of adjacent settings to about 0.03% (2 fine LSB), while it moves by up to 0.7% from corner to
corner (`doc/dco.md`).

Past the reach, an end stop after lock used to restart the mid search, which ended at the same end and set
`cal_fail`, so the sequencer stopped with `clk_out` at a search code. An end stop at an end of the coarse range
after lock now restarts from the PVT search, which picks another setting (logic bench case S2_band_end).
