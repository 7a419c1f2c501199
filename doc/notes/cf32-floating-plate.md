# Gain-32 capacitor plate floated above VDDA

The first switched Cf32 had only its series switch between the plate and
TAP32. At every gain but 32 the plate then had nothing but junction and
subthreshold leakage to hold it. The operating point at ss_hot and gain 16
put it at 2.96 V (with an 88 fF Cf32), and in the 16 to 32 to 2 gain change
at tt it sat at 3.48 V, above VDDA, just before tap 32 closed. Closing then
brought about 0.18 pC to TAP32.

Cause: the reverse leakage of the series switch's drain into its well, which
sits at VDDA while the switch is open, pulls the plate up, and OUT's steps
couple onto it through Cf32. Its charge at closing therefore depends on how
long the gain stayed below 32 and on the corner.

The gain-change rows did not show it. With the floating plate the force step
read 6.9 mV at the change to gain 32 at tt, as with the fix, and SUM dipped
less at closing (to 1.61 V, against 1.56 V with the fix), which we take to be
the plate's charge offsetting the gate charge of the closing switches. Only
tt was run this way, and we did not want an undefined state to rest on a
cancellation.

Fix: a reset switch (tanlix_rl_cf_switch) holds the plate at OUT while tap 32
is open, with its well at OUT while on and at VDDA while off, as the tap
switches handle theirs. The plate read 1.84 V, the P output's level, before
closing in the same run, and the charge at closing is Cf32 times OUT - SUM.
gain_change_g32_step reads 8.6 to 11.7 mV at the four corners.
