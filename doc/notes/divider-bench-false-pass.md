# Divider bench: pass printed on a failed run

In the run that lost its operating point, every measure failed and the bench still printed `divide_ok = 1`, because the flag started at 1 and was only cleared by a comparison that could not be evaluated. Each lane now starts its figures at zero and the flag is set only when all five lanes have counted their own N over every interval and the run reached its stop time, so a failed measure reads as a failure.
