# Shunt bias from IREF clipped at one end of IREF and lost gain at the other

The first bias mirrored IREF into the drain sources at SUMP and SUMN, the
centre-tap sink at CR and the level-shift feeds. The shunt's bias B flows
through R/2 into CR, so CR sits B R/2 below SP, and at the gain-2 peak the
shunt on one side is left with B - 0.2 V/(R/2). With IREF at 16 uA at
ff_cold the shunt ran out of current and the gain-2 output clipped near
0.7 V differential. With 24 uA at ss_hot the summing nodes rose to 1.96 V and
the gain error at gain 16 reached 1.05 %.

Cause: B R/2 is a product of an IREF current and a resistor, so it moves
with IREF and with the resistor corner together, and no single ratio keeps
it between the clipping limit and the headroom limit. The drain sources and
the CR sink also came from different mirror paths, so their difference
flowed into the strings and moved the summing nodes.

Fix: an amplifier holds the top of eleven res_high_po units at VCM, and the
drain sources, the CR sink, the feeds and the OTA booster's gate are copies
of that current, VCM/(11 Ru). B R/2 and F Rfeed are then 0.30 V at every
corner and every IREF. IREF now sets only the tails and the bias of the OTA,
the CMFB and the load cascode gate. Over IREF of 16, 20 and 24 uA the shunt
keeps 30.0 to 34.0 % of its bias at the gain-2 peak, and SUMP sits between
1.62 and 1.67 V (shunt headroom run below, recorded in the design review).
The reference is a feedback loop of its own, so it has a Tian bench
(bias_loop) and a row, pm_vref_loop.

The reference later became 22 half-length pieces, the piece of R
(reference-pieces.md).
