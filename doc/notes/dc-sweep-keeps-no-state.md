# A .dc sweep in the sign-off runs keeps no state

The first cut of benches/neutraliser_forms.sp looked for a latch with a
forward and a backward .dc sweep of VIN to +/-1.2 V. Run directly in ngspice
the folded cross-quad showed 760 mV of hysteresis at ff_cold, but under
`signoff sim` every form read about 1e-8 mV, and the run log held a gmin
stepping note for each of the 482 sweep points.

Cause: the sign-off runs set ngbehavior=hsa in their .spiceinit. In that mode
ngspice solves every .dc point from scratch with gmin stepping instead of
starting from the previous point, so the sweep lands on whichever state the
stepping finds and forgets the one it came from. Raising itl2 or resetting
ngbehavior in the control block does not change it, because the mode is
fixed when the deck is read.

Fix: both sweeps are one slow transient ramp (-1.2 V to +1.2 V and back,
sampled every 10 mV of VIN), which starts every time point from the last.
The ramp must be slow. Near a latch the forms slow down, and at 1 mV/us the
7.5 I_B cross-quad read 1.3 mV of its own lag as hysteresis at ss_cold
(0.13 mV at 0.1 mV/us, the same with a ten times finer time step), so the
bench ramps at 0.1 mV/us with steps of at most 1 mV. Any other bench that
looks for a latch or a second operating point must not rely on a .dc sweep.

The trim benches meet the same mode. Every point of the whole circuit is a
fresh gmin-stepped solution of about 2.3 s, so a sweep of all 64 trim codes
costs about 150 s a corner whatever the step between points. The trim search
(benches/trim_search.inc) is therefore adaptive: it reads the offset at code
0, jumps by the reading over the nominal step and stops when a reading no
longer improves, two or three points at a gain. The five gains share one
deck, and at tt the search's own readings stand for the corner. Only
trim_steps sweeps all 64 codes, once at each corner without mismatch.
