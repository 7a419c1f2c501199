# Overload bench passed a dead circuit

The overload bench applies +1 V and then -1 V differential at gain 16 and
compares the outputs 10 us after each overload. With IREF at 0 the outputs
sit at VCM after both overloads, so recovery_diff_mv read about 2e-5 mV and
no_latch passed on a circuit with no bias at all.

Cause: a difference of two recovered outputs cancels offset, and it cancels
a dead output just as well. Nothing in the bench asked the circuit to amplify
after the overload.

Fix: 10 us after each overload a 10 mV differential step with 100 ns edges is
applied, and the bench takes the gain from the change of od over the change
of id 4 us later. recovery_gain_error_pct is the worse of the two errors
against the selected gain, with its sign. If either step reaches the inputs
with less than 5 mV the figure is forced to -100 %, so that a ratio of two
small numbers cannot pass. recovery_diff_mv is measured at the same instants
as before, just ahead of each step.

| Run | recovery_diff_mv | recovery_gain_error_pct |
|---|---|---|
| IREF at 0, tt, ss_cold, ss_hot, ff_cold | -1.0e-3 to 2.0e-5 mV | -100 % at every corner |
| circuit as designed, four corners | -4.3e-6 to 1.9e-6 mV | -0.013 to 0.036 % |
| ff_cold, 10 mismatch samples | -8.4e-6 to 8.1e-6 mV | -0.32 to 0.20 % |

The IREF-at-0 run used a temporary copy of the deck and was not committed.
At ss_hot and ff_cold the output is within 1e-6 of its final value 1 us
after the step, so the 4 us wait leaves a wide margin.
