# Feedback capacitors first cut the bandwidth

Cf per tap was first sized from the budget, at twice the present values, and
the -3 dB bandwidth at gain 16 came out too low, with the slow, hot corner
the worst.

Cause: all four Cf stay connected across their string segments, so at
gain 16 they add up along the string, and the string's own capacitance adds
to them.

Fix: every Cf was halved (1.49, 0.75, 0.38 and 0.19 pF for the taps at
gain 2, 4, 8 and 16). The signoff run gives bandwidth_g16 3.47 to 6.80 MHz
and at least 75 deg of differential phase margin at every gain.
