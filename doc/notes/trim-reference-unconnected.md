# Trim DAC moved the offset by microvolts

The first sweep of the trim code (trim at every code, tt, gain 16) moved the
input-referred offset by 3.4e-4 mV from code -32 to code +31, against the
16 mV that 63 steps of 0.5 mV should give. Every operating point also went
through gmin stepping, as the circuit's points always do, so nothing else
looked wrong.

Cause: the reference diode and the unit gates of tanlix_trim sat on an
internal node GATE, while the port that tanlix_bias drives was ITRIM. The
units had no bias, and the sweep showed only their leakage.

Fix: the diode and the units take their gates from ITRIM. The next sweep
read 0.495 to 0.512 mV a step and 16.3 and 15.8 mV at the two ends at tt.
tests/test_netlists.py now checks that every unit and every reference
device has its gate on ITRIM, that the bits hold 1 to 32 units of one size
and that bit 5 alone steers into SUMN.
