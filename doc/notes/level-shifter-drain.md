# Level shifter drained to ground moved the gain at ss_hot

The PMOS level shifter that copies the replica's gate onto R first had its
drain at VSSA. The gain at gain 16 then read +0.5 to +0.75 % at ss_hot.

Cause: the shifter's source follows the input while its drain was fixed, so
its Vsd carried the full signal. Its gds turned that into a signal-dependent
Vsg, and the copy onto R was no longer exact.

Fix: the shifter's drain returns to the side's source node (AP, AN), which
follows the input, so its Vsd and Vsg carry no signal. The shifter's current
then joins the tail, which the loop does not see. gain_error_g16 reads
-0.014 to 0.034 % in the signoff run.
