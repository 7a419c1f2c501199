Design review
=============

The plan was read by reviewers who had no part in it, in two passes, and a
second review of the plan added four cases. This table keeps each finding
with its failing case, severity, fix and the test or run that covers it,
with the figures that run gave. Findings 1 to 15 are those of the plan's
review, cases C1 to C4 those of the second review, and finding 16 comes
from the first circuit.

Figures name their run. "signoff run" is ``signoff run signoff/tanlix.toml``
of 2026-12-24 on the schematic with estimated wire loads, and "sim BENCH"
is ``signoff sim signoff/tanlix.toml BENCH`` at every corner on the same
day. Corners are tt, ss_cold, ss_hot and ff_cold, in that order where four
figures are given.

Core topology
-------------

The first circuit does not use the cross-coupled neutraliser and
body-compensation diodes of the plan. R on the low source nodes keeps the
body effect in the gain (case C1), and no choice of neutraliser ratio
cancels it, because the neutraliser cancels 1/gm terms only. Each side is
instead a local loop: the input device and a replica device share one
source node, a cascoded PMOS mirror compares their currents, and a shunt
device at the bottom of R closes the loop so that the replica's gate
follows the input. A PMOS level shifter, whose drain returns to the source
node, copies the replica's gate onto R, and the shunt device is the only
path from SUMP into the side. The current at SUMP is then, by KCL, the
current through R. The specification's wording of the input stage is not
met as written, and this stands in signoff/pending.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 8 28 28 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and figures
   * - 1
     - blocker
     - RL per side at 2R to 16R gave every setting twice its gain.
     - Taps per side at R, 2R, 4R, 8R. RL is both sides in series.
     - signoff run, function_typical -0.043 to -0.039 %, function -0.073 to
       0.003 %, gain_error_g16 -0.014 to 0.034 %. Met.
   * - 2
     - blocker
     - A lone tail's output conductance shunts R, 1.3 to 2.5 % at gain 16.
     - In the replica-loop core the tail feeds the input and replica
       devices, which the loop holds at equal current, so its conductance
       and noise do not reach R or SUMP. The regulated cascode of the plan
       is not built.
     - sim tail, g_T 4.26, 5.42, 4.17, 4.48 uS against 0.33 uS, not met
       and listed. signoff run, core_transfer 1.00056 to 1.00100 and
       gain_error_g16 within 0.034 %, met.
   * - 3
     - blocker
     - The OTA's first-stage common mode had no loop.
     - CMFB steers the first-stage PMOS loads, second-stage sinks are fixed.
     - signoff run, pm_common_mode 58.5 to 68.6 deg. sim dc at gain 16,
       zero input, OTA nodes below. Met.
   * - 4
     - major
     - Rb on SUM puts -Rsw/Rb into the gain. NMOS gates near 1.65 V are
       almost off at ss_cold.
     - Rb on the sense side, PMOS-only switches with the well tied to the
       tap while on.
     - sim switch, force and sense on-resistance 0.562 and 0.703 kOhm at
       ss_cold, identical at VDDA 3.0 and 3.6 V because the on switch's
       gate and well do not see VDDA. signoff run, gain_error_g16 at
       ss_cold 0.034 %. Met.
   * - 5
     - major
     - A fully-on NMOS switch gives negative noise in the kit's model.
     - No NMOS in any signal-path switch.
     - signoff run, noise_g16 23.3 to 31.4 nV/rtHz. The rerun with a wider
       switch has not been run.
   * - 6
     - blocker
     - A neutraliser aimed at 0.7 leaves a third of 2/gm, and a negative
       conductance across A and B latches.
     - Superseded by the replica loop (finding 16). The loop has no
       positive feedback, and its cancellation is printed by dc as
       core_transfer.
     - signoff run, core_transfer 1.00056 to 1.00100, no_latch 1.1e-5 mV
       and no_latch_mismatch within 1.3e-5 mV at ff_cold. The forward and
       backward sweep to +/-1.2 V at ff_cold has not been run and is listed.
   * - 7
     - major
     - The start-up row saw only the output common mode, and the tap with
       VDDD absent was undefined.
     - startup_gain row. The level shifters close the gain-2 tap whenever
       no other tap is selected, which includes VDDD down.
     - signoff run, startup 10.4 to 16.0 mV, startup_gain -0.013 to
       0.034 %, either supply first. The run with VDDD at 1.62 V and VDDA
       at 3.6 V at -40 C has not been run and is listed.
   * - 8
     - major
     - Mismatch rows ran at typical only, and no_latch judged the absolute
       output.
     - Mismatch rows at every corner. no_latch takes the difference of the
       two recoveries.
     - signoff run, gain_error_g16_mismatch -0.44 to 0.39 % (10 samples),
       offset -6.48 to 7.26 mV (30 samples), both 3 sigma with the mean.
       Met.
   * - 9
     - minor
     - Cf ignored the string's own capacitance.
     - Cf per tap set with the string in place, then halved for bandwidth
       (see the notes).
     - signoff run, bandwidth_g16 3.47 to 6.80 MHz, pm_differential 75.2
       to 84.4 deg over every gain. Met.
   * - 10
     - major
     - Tails and drain sources inside tanlix_core would not match the
       drawn cell in LVS.
     - Tails, centre-tap sink, drain sources and level-shift feeds sit in
       tanlix_bias. tanlix_core holds the devices that are drawn.
     - LVS comes with the layout, which is not drawn yet (listed).
   * - 11
     - blocker
     - Source nodes at 0.51 to 0.56 V at ss_cold leave a plain cascoded
       tail out of saturation at the gain-2 peaks.
     - The tail carries no signal current in this core, so a plain long
       sink serves. The source node sits at 0.529 V at ss_cold.
     - signoff run, thd_g2 at ss_cold -80.9 dBc, worst -67.5 dBc at
       ss_hot. sim tail at ss_cold, tail-pair THD with +/-0.2 V on the
       source nodes -51.6 dBc against -70 dBc, not met and listed.
   * - 12
     - major
     - A plain cascode's g_T at ss_hot puts the mean gain error near 0.73 %.
     - As finding 2.
     - sim tail prints g_T at each corner's own source-node voltage (0.616,
       0.529, 0.642, 0.581 V). signoff run, gain_error_g16_mismatch at
       ss_hot -0.44 %. Met.
   * - 13
     - minor
     - Tail and drain-source noise take most of 60 nV/rtHz.
     - Drain sources are cascoded PMOS with two res_high_po units of
       degeneration. The tail's noise does not reach R.
     - sim tail, tail noise current 20.9, 21.3, 20.5, 21.5 pA/rtHz.
       signoff run, noise_g16 31.4 nV/rtHz at ss_hot, stretch row met.
   * - 14
     - minor
     - At gain 16 an unused tap swings below SUM and forward-biases a well
       tied to it.
     - The well follows the tap while the switch is on and sits at VDDA
       while it is off.
     - sim switch at ss_hot, gain 16, outputs at 2.05 and 1.25 V, well
       current of the off switches 4.1e-3 nA. Met.
   * - 15
     - minor
     - The bandwidth line mixed differential RL and per-side Cf.
     - Bandwidth from the per-side string and Cf.
     - signoff run, bandwidth_g16 at least 3.47 MHz. Met.
   * - 16
     - blocker
     - The plan's core cannot reach 1 % (case C1).
     - Replica local loop per side, described above.
     - signoff run, core_transfer and gain_error_g16 as in finding 1.
   * - C1
     - blocker
     - R between the shared source nodes, bulks at VSSA, gives V_A - V_B
       = Vin/(1 + gmb/gm). Held for the plan: a 2 x 100/1 follower at the
       core's current moves its source by 0.772, 0.769, 0.770, 0.774 of
       the gate (sim body), about -23 %.
     - Fixed by finding 16. The replica's gate, not the source node,
       carries the input onto R.
     - Own row core_transfer in signoff/tanlix.toml, 1.00056 to 1.00100 at
       gain 16. Met.
   * - C2
     - major
     - The input devices' Vds follows the input while the drains sit at
       SUM, a -gds/gm error near 1 %. Held for the plan by analysis. The
       core without its cascodes was not simulated.
     - Fixed. Cascodes on the input and replica devices take their gates
       from UP, a feed resistor above the replica gate, so Vds stays
       constant.
     - core_transfer and gain_error_g16 as in C1. Met.
   * - C3
     - major
     - A capacitance-only extraction cannot show wire resistance in R's
       path, where 17 Ohm costs 0.14 %.
     - Not built yet. The core's extraction must include wire and contact
       resistance from SP through CR to SN for the dc bench.
     - Listed in signoff/pending (core_layout_resistance).
   * - C4
     - major
     - ABBA per side gives the two sides different centres, so a gradient
       becomes offset.
     - Not built yet. Both sides interleave about one centre, with the
       replica and level-shift devices in the same pattern.
     - Listed in signoff/pending (core_layout_centroid).

OTA operating point
-------------------

From sim dc at gain 16 with zero input, node voltages in volts.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - inputs (SENP, SENN)
     - 1.693
     - 1.796
     - 1.688
     - 1.697
   * - first-stage tail
     - 0.620
     - 0.618
     - 0.635
     - 0.595
   * - first-stage outputs (X1P, X1N)
     - 2.160
     - 1.694
     - 1.874
     - 2.428
   * - load gate (VCMC)
     - 1.803
     - 1.394
     - 1.501
     - 2.094
   * - bias diode (IBIAS)
     - 1.002
     - 1.087
     - 1.000
     - 1.015
   * - outputs (OUTP, OUTN)
     - 1.661
     - 1.666
     - 1.663
     - 1.660

The core's source node AP sits at 0.616, 0.529, 0.642 and 0.581 V, SUMP at
1.694, 1.799, 1.689 and 1.698 V, and the centre tap CR at 0.340, 0.167,
0.355 and 0.307 V.
