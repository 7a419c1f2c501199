# OTA input polarity latched the loop

The first cut of tanlix_ota had its second-stage outputs swapped against the
inputs, so the transimpedance loop closed with positive feedback. In
transient the outputs ran to the rails within a few microseconds and stayed
there, and the dc bench found an operating point with both outputs latched.

Cause: in a two-stage Miller OTA with an NMOS input pair and PMOS
common-source second stages, VIP pulls its own first-stage drain (X1P) down,
and X1P drives the PMOS that lifts VOP. The first cut wired X1P to the
second stage of VON.

Fix: X1P now drives XCSP, whose drain is VOP, so VOP - VON = +A (VIP - VIN),
and the sense taps close the loop with negative feedback. dm_loop shows
75 to 84 deg of phase margin at every gain and corner in the signoff run.
