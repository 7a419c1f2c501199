# Mismatch row moved by devices that carry no signal at DC

After the nulling resistors went into tanlix_core, gain_error_g16_mismatch
at ss_hot moved from -0.44 % to -0.70 % (3 sigma with the mean, 10 samples),
and its sigma from 0.131 % to 0.207 % at every corner. The systematic gain
error and core_transfer did not move.

Cause: the resistors carry no current at DC, so they cannot change the gain.
Each new instance draws its own mismatch, which shifts the draws of every
device netlisted after it, so the 10 samples are a new set. With the
resistors present but both ends tied to VSSA, 30 samples at ss_hot give the
same sigma (0.193 %) as with them connected. The old netlist gives 0.133 %
on 30 samples.

Fix: none in the circuit. The row is met, but its figure depends on the draw
set by more than we expected from 10 samples, so a change of 0.2 % in this
row after a netlist change must be checked the same way before it is blamed
on the circuit.
