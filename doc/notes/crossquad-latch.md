# The folded cross-quad latches at large inputs

The cross-quad form of benches/neutraliser_forms.sp converts correctly
around zero input, but once |VIN| passes about 0.75 V it snaps to
|V_A - V_B| near I_B R and holds there until VIN comes back within about
35 mV of zero. The ramps show 757 to 1040 mV of hysteresis at the four
corners.

Cause: with one side's halves cut off, the other side's halves carry 2 I_B
each (the tail of 6 I_B less the diode, with I_B of R into the far sink).
Their x3 copy into the cut-off side's source node is then 6 I_B, exactly
that side's tail, so nothing pulls the source node down to turn the halves
back on. With ideal copies the specified ratios sit on the latch boundary,
and the kit's devices fall on the latched side at every corner. Longer tails
(L=8) leave it unchanged.

Fix tried: a 7.5 I_B tail at L=8 removes the latch at every corner (0.13 mV
at ss_cold, ramp lag), but the diode then carries 18 % more than the halves
and the larger tail adds conductance, so the current figure reads 1.08 to
1.17. The form stays one of the recorded attempts and is not used.
