# Gain 32 peaked with no feedback capacitor of its own

With the fifth tap in place and Cf only at taps 2 to 16, gain 32 peaked by
2.61 dB at tt, 3.90 dB at ss_cold, 2.41 dB at ss_hot and 2.91 dB at ff_cold,
and the differential loop had 37.7 to 44.7 deg of phase margin (ac and
dm_loop at gain 32 on the commit that added the tap).

Cause: at gain 32 the four Cf bridge only the upper part of the feedback
path, from OUT to a tap 32 to 60 pieces above SUM. The lower pieces and the
capacitance at SUM still give the feedback factor a pole with no zero to
cancel it near the loop's crossover.

A Cf32 across the string is no cure on its own. A Cf above the selected tap
reaches SUM through the idle pieces, whose RC is short against the loop, so
it counts nearly in full at the lower gains. In copies of the array at
ss_hot (ngspice on the decks that signoff sim wrote for ac and dm_loop; the
last line is the chosen circuit in the signoff run below):

| Cf32 | Cf16 | BW at gain 8 | BW at gain 16 | BW, peak, margin at gain 32 |
|---|---|---|---|---|
| none | 0.19 pF | 2.60 MHz | 3.69 MHz | 5.70 MHz, 2.41 dB, 44.7 deg |
| 76 fF, fixed | 0.19 pF | 2.39 MHz | 2.81 MHz | 4.32 MHz, 0.24 dB, 65.7 deg |
| 76 fF, fixed | 0.14 pF | 2.53 MHz | 3.21 MHz | 4.43 MHz, 0.48 dB, 64.1 deg |
| 76 fF, switched | 0.19 pF | not run | 3.69 MHz | 4.32 MHz, 0.24 dB, 65.4 deg |
| 0.10 pF, switched, with reset | 0.19 pF | 2.60 MHz | 3.68 MHz | 3.83 MHz, 0.02 dB, 71.8 deg |

Sizing the five together costs gain 16 about 0.5 MHz at ss_hot for the same
gain-32 result, and leaves every lower gain depending on Cf32.

Fix: Cf32 is 0.10 pF from OUT to TAP32 through its own PMOS switch
(tanlix_rl_cf_switch), closed by the SEL4 level shifter's ON32 and ONB32
lines, with its well at the tap while on and at VDDA while off. A reset
switch holds the plate at OUT while tap 32 is open (see the note "Gain-32
capacitor plate floated above VDDA"). Gains 2 to 16 keep their figures to
within 0.01 MHz. Smaller Cf32 leave more peak: switched without the
reset, 34 fF gave 1.11 dB and 54.6 deg at ss_hot, 53 fF 0.63 dB and
59.6 deg.

Bandwidth, peaking and differential phase margin on the circuit of commit
c1b62b1, from `signoff sim signoff/tanlix.toml ac --corner
tt,ss_cold,ss_hot,ff_cold --at gain=2,4,8,16,32 --samples 0` and the same
for dm_loop:

| Corner | Gain 2 | Gain 4 | Gain 8 | Gain 16 | Gain 32 |
|---|---|---|---|---|---|
| tt | 4.65 MHz, 0 dB, 76.9 deg | 3.59, 0, 77.0 | 3.49, 0, 77.7 | 5.02, 0, 73.0 | 5.14, 0.03, 69.8 |
| ss_cold | 3.73, 0, 82.1 | 2.89, 0, 81.0 | 2.81, 0, 81.0 | 4.28, 0, 77.8 | 4.99, 0.03, 73.3 |
| ss_hot | 3.48, 0, 79.8 | 2.69, 0, 79.7 | 2.60, 0, 80.2 | 3.68, 0, 75.1 | 3.83, 0.02, 71.8 |
| ff_cold | 6.47, 0, 73.6 | 4.95, 0, 73.8 | 4.86, 0, 74.8 | 7.20, 0, 70.8 | 7.28, 0.04, 67.8 |
