# Shorter level shifters lifted CR but bent the gain

With B R/2 fixed at 0.30 V, CR sat at 0.12 to 0.16 V at ss_cold, too low for
the centre-tap sink to stay saturated. Shortening the 100/1 level shifters
to L=0.5 lowers their Vsg by about 0.12 V at ss_cold and lifts SP and CR by
the same amount.

Cause of the failure: the shifter's drain returns to the source node AP,
which follows the input with the input device's body effect, at about 0.77
of the input. The shifter's Vsd therefore moves by about a quarter of the
input. At L=1 its output conductance makes this negligible, but at L=0.5 it
put the gain error at gain 16 at +0.38 to +0.52 % (core_transfer 1.0046 to
1.0054). L=0.75 still gave +0.23 to +0.29 %.

Fix: the shifters stay at 100/1. The centre-tap sink is eight 100/4 devices
from a two-device diode, deep enough in weak inversion that CR at 0.15 V at
ss_cold still leaves 72 mV over Vdsat (dc, sat_margin_mv).
