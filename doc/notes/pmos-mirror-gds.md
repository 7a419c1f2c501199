# Simple PMOS mirror in the local loop left a gain error

With a plain PMOS mirror as the comparison load of each side, the voltage
across R did not follow the input exactly, and the gain at gain 16 was off
by more than the budget allows for the input stage.

Cause: the mirror's output device and its diode sat at different Vsd, the
difference moving with the loop's error node. The mirror's ratio then
depended on gds, and the replica was not held at exactly the input
device's current.

Fix: the mirror is cascoded (50/4 devices under 50/1 cascodes, gate bias
VBPC from a replica in tanlix_bias with 0.3 V left across the main
devices). core_transfer reads 1.00056 to 1.00100 in the signoff run.
