# Simple PMOS mirror in the local loop left a gain error

With a plain PMOS mirror as the comparison load of each side, the voltage
across R did not follow the input exactly, and the gain at gain 16 was off
by more than the budget allows for the input stage.

Cause: the mirror's output device and its diode sat at different Vsd, the
difference moving with the loop's error node. The mirror's ratio then
depended on gds, and the replica was not held at exactly the input
device's current.

Fix: the mirror is cascoded. The loads are now 100/4 under 100/1 cascodes,
with the gate bias VBPC from a weak diode in tanlix_bias that leaves the
loads about 0.1 V over Vdsat. core_transfer reads 1.0007 to 1.0009 in the
signoff run.
