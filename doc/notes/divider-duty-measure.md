# Divider bench: duty read from the wrong edge

The bench took the duty cycle from the second falling edge of `fb` after 1.5 ns, which is the right edge only because the real divider holds `fb` high until restart ends. Its test, which drives the bench with a digital divide-by-16 that ignores restart, read 125% instead of 25%. The bench now measures the falling edge that follows the first measured rising edge, and the `fb_b` edge from half a period before it. Every lane also resets its edge counts before measuring, so a lane whose measures fail cannot print the previous lane's ratio.
