Design review
=============

The plan was read by reviewers who had no part in it, in two passes. A
second review of the plan added cases C1 to C4, a third reading against
the first circuit added findings 16 to 25, a fourth reading of the landed
circuit with the core drawn added findings 26 to 29, and a fifth reading of
the plan for gain 32, the offset trim and the next drawn cells added
findings 30 to 33. This document keeps each finding
with its failing case, severity, fix and the test or run that covers it,
with the figures that run gave.

Figures name their run. "signoff run" is ``signoff run signoff/tanlix.toml``
of 2026-12-24 with the drawn core extracted (capacitance only) inside the
schematic circuit, and with estimated loads only on the wires between
blocks. Findings that quote a figure from before the core was drawn say
"schematic run". "sim BENCH" is ``signoff sim signoff/tanlix.toml BENCH`` at
every corner on the same day, and "make crossings", "make series" and "make
gradient" are the runs outside CI.
Corners are tt, ss_cold, ss_hot and ff_cold, in that order where four
figures are given.

Core topology
-------------

The input stage is not the specification's positive-feedback neutraliser.
R on the low source nodes keeps the body effect in the gain (case C1), and a
neutraliser cancels 1/gm terms only. The three forms of the specified stage
that were built and simulated are recorded below. Each side is instead a
local loop. The input device and a replica share one source node, so both
see the same Vsb. A cascoded PMOS mirror compares their currents, and a
shunt device at the bottom of R closes the loop, so that the replica's gate
follows the input. A PMOS level shifter, whose drain returns to the source
node, copies the replica's gate onto R, and the shunt device is the only
path from SUMP into the side, so the current at SUMP is the current through
R. The departure from the specification's wording stands in signoff/pending
as core_neutraliser_form.

Bias
----

tanlix_bias has two references.

- IREF, through a Sooch cascode reference, sets the currents that flow
  through transistors alone: the tails, the OTA and CMFB bias currents and
  the core loads' cascode gate (VBPC).
- An amplifier holds the top of 22 half-length res_high_po pieces, the
  piece of R, at VCM, and every current whose I R drop sets a headroom is a
  copy of VCM/(22 Rp): the drain
  sources at SUMP and SUMN (B), the centre-tap sink (2B), the level-shift
  feeds (F) and the gate of the OTA's tail booster. B R/2 and F Rfeed are
  0.30 V at every corner and every IREF.

Every copy that leaves the block is a cascode mirror. The exceptions, each
with its reason:

- The tails and the centre-tap sink are single long-channel devices, as the
  specification asks for the tails. CR sits at 0.15 V at ss_cold, below what
  a cascode needs, and it carries common mode only.
- XPCR, the degenerated copy that feeds the centre-tap diode, has no
  cascode, because the cascode gates of the VCM copies are made from its
  current. Its 0.6 V of degeneration holds it within 0.3 % over its drain
  swing.
- The main devices of the Sooch references sit below saturation by design,
  and every copy's main device sits at the same drain voltage.

The VCM loop has its own Tian bench and row (bias_loop, pm_vref_loop), as
has the OTA's tail booster (ota_booster_loop, pm_ota_booster).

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
     - signoff run, function_typical -0.010 to -0.004 %, function -0.073 to
       0.030 %, gain_error_g16 -0.008 to 0.044 %. Met.
   * - 2
     - blocker
     - A lone tail's output conductance shunts R, 1.3 to 2.5 % at gain 16.
     - In the replica-loop core the tail feeds the input and replica
       devices, which the loop holds at equal current, so its conductance
       and noise do not reach R or SUMP. The tails are long-channel sinks
       with no cascode, as the specification asks.
     - sim tail records g_T of 4.73, 6.67, 4.79 and 4.77 uS. signoff run,
       core_transfer 1.0007 to 1.0009, gain_error_g16 within 0.044 %. Met.
   * - 3
     - blocker
     - The OTA's first-stage common mode had no loop.
     - CMFB steers the first-stage PMOS loads, second-stage sinks are fixed.
     - signoff run, pm_common_mode 60.8 to 67.9 deg. Met.
   * - 4
     - major
     - Rb on SUM puts -Rsw/Rb into the gain. NMOS gates near 1.65 V are
       almost off at ss_cold.
     - Rb on the sense side, PMOS-only switches with the well tied to the
       tap while on.
     - sim switch, force and sense on-resistance 0.562 and 0.703 kOhm at
       ss_cold. Met.
   * - 5
     - major
     - A fully-on NMOS switch gives negative noise in the kit's model.
     - No NMOS in any signal-path switch.
     - signoff run, noise_g16 23.9 to 31.8 nV/rtHz. The schematic-run
       rerun with force and sense switches twice as wide (recorded below)
       gave 31.543 against 31.551 nV/rtHz at ss_hot.
   * - 6
     - blocker
     - A neutraliser aimed at 0.7 leaves a third of 2/gm, and a negative
       conductance across A and B latches.
     - Superseded by the replica loop (finding 16).
     - signoff run, no_latch within 1.7e-5 mV, no_latch_mismatch within
       1.7e-5 mV. The ramp to +/-1.2 V and back at ff_cold shows no latch
       (recorded below).
   * - 7
     - major
     - The start-up row saw only the output common mode, and the tap with
       VDDD absent was undefined.
     - startup_gain row. The level shifters close the gain-2 tap whenever
       no other tap is selected.
     - signoff run, startup -0.90 to 2.53 mV, startup_gain -0.008 to
       0.045 %, either supply first. VDDD 1.62 V with VDDA 3.6 V at -40 C
       recorded below. Met.
   * - 8
     - major
     - Mismatch rows ran at typical only, and no_latch judged the absolute
       output.
     - Mismatch rows at every corner. no_latch takes the difference of the
       two recoveries.
     - signoff run, gain_error_g16_mismatch -0.36 to 0.43 % (10 samples),
       offset -7.85 to 7.68 mV (30 samples). Met. The gain row read -0.33
       to 0.36 % before the SEL0 level shifter was added. With 30 samples
       at tt (sim dc) the sigma is 0.152 % with the former array and
       0.167 % with the new one, a difference within the 13 % standard
       error of a 30-sample sigma, so it is the draws that moved. The
       fixed-seed draws
       follow the netlist's device order: at tt and gain 2, the circuit
       before the bias reference became 22 pieces gives -6.07 to 4.87 mV,
       and the same circuit with eleven unconnected pieces added, which
       moves only the draws, -7.86 to 7.68 mV (sim offset, scratch copies).
   * - 9
     - minor
     - Cf ignored the string's own capacitance.
     - Cf per tap set with the string in place.
     - signoff run, bandwidth_g16 3.52 to 6.95 MHz, pm_differential 72.4
       to 82.6 deg over every gain. Met.
   * - 10
     - major
     - Tails and drain sources inside tanlix_core would not match the
       drawn cell in LVS.
     - Tails, centre-tap sink, drain sources and feeds sit in tanlix_bias.
     - LVS of the drawn core in signoff/core.toml. Met.
   * - 11
     - blocker
     - Source nodes at 0.51 to 0.56 V at ss_cold leave a plain cascoded
       tail out of saturation at the gain-2 peaks.
     - The tail carries no signal current in this core, so a single
       long-channel sink serves.
     - signoff run, thd_g2 -80.8, -82.5, -78.3 and -84.2 dBc. sim tail
       records -55.7, -48.8, -55.2 and -55.8 dBc for the tail pair alone
       with +/-0.2 V on its nodes, which does not reach the output.
   * - 12
     - major
     - A plain cascode's g_T at ss_hot puts the mean gain error near 0.73 %.
     - As finding 2.
     - signoff run, gain_error_g16_mismatch at ss_hot -0.36 %. Met.
   * - 13
     - minor
     - Tail and drain-source noise take most of 60 nV/rtHz.
     - Drain sources are cascoded PMOS with 0.6 V of res_high_po
       degeneration. The tail's noise does not reach R.
     - signoff run, noise_g16 31.8 nV/rtHz at ss_hot, stretch row met.
   * - 14
     - minor
     - At gain 16 an unused tap swings below SUM and forward-biases a well
       tied to it.
     - The well follows the tap while the switch is on and sits at VDDA
       while it is off.
     - sim switch at ss_hot, well current of the off switches 4.1e-3 nA.
       Met.
   * - 15
     - minor
     - The bandwidth line mixed differential RL and per-side Cf.
     - Bandwidth from the per-side string and Cf.
     - signoff run, bandwidth_g16 at least 3.52 MHz. Met.
   * - 16
     - blocker
     - R between the low source nodes keeps the body effect in the gain,
       and no fixed ratio of like devices cancels the 1/gm terms with
       constant tails and feeds.
     - Replica local loop per side. Three forms of the specified stage
       built and recorded below.
     - signoff run, core_transfer 1.0007 to 1.0009. sim neutraliser_forms,
       table below. Listed as core_neutraliser_form.
   * - 17
     - blocker
     - The local loop had 47.9 to 53.1 deg of margin at gains 2 and 16 with
       the shifter wells' capacitance in place, and no row covered it.
     - A zero in series with the ERR capacitor (six res_high_po units in
       parallel). The schematic carried 135 fF a side of estimated well
       load at SHP and SHN; the drawn core's extraction gives 132 fF.
     - core_loop breaks each side at the replica gate. signoff run,
       pm_core_loop 71.4/72.2, 79.2/79.6, 74.4/75.1 and 68.9/69.8 deg at
       gains 2/16. Met.
   * - 18
     - blocker
     - The overload bench passed a dead circuit (IREF at 0 read 2e-5 mV).
     - The bench also takes the gain from a 10 mV step 10 us after each
       overload.
     - signoff run, no_latch_recovery_gain -0.008 to 0.044 %. With IREF at
       0 it reads -100 %. The planted fault (the IREF reference's lower
       device with its gate on its own drain) fails it in the same run.
   * - 19
     - major
     - The feeds left saturation at the ss_hot gain-2 peak and the mirror
       loads sat in triode at every corner, so THD at ss_hot was -67.5 dBc.
     - Cascoded feeds with one unit of degeneration from their own
       reference leg, 100/4 loads under 100/1 cascodes with the cascode
       gate 0.1 V over the loads' Vdsat, 100/0.5 shunts.
     - signoff run, saturation_margin 119, 74, 93 and 109 mV, thd_g2 at
       ss_hot -78.3 dBc, stretch row met at every corner.
   * - 20
     - major
     - IREF off by 20 % clipped the gain-2 output at ff_cold or took the
       gain error to 1.05 % at ss_hot.
     - See 22.
     - signoff run, gain_error_g16_iref_low 0.003 to 0.046 %,
       gain_error_g16_iref_high -0.021 to 0.041 %, thd_g2_iref_low -78.4,
       -80.6, -76.2, -81.4 dBc, thd_g2_iref_high -82.3, -83.8, -79.7,
       -85.9 dBc. Met.
   * - 21
     - major
     - dc missed its finds at gains 2 and 4 ("out of interval").
     - Every point from its own operating point, with VDIF set by alter.
     - signoff run, gain_error_g2_to_g8 0.004 to 0.056 %. Met.
   * - 22
     - blocker
     - No IREF-derived shunt bias fits both ends of IREF and the resistor
       corners.
     - The shunt bias, CR sink, feeds and booster gate are copies of VCM
       across 22 res_high_po pieces (Bias, above).
     - Shunt headroom run below: 30.0 to 34.0 % of the shunt's bias left at
       the gain-2 peak and SUMP at 1.62 to 1.67 V over IREF 16 to 24 uA.
       signoff run, pm_vref_loop 79.7 to 82.9 deg.
   * - 23
     - major
     - Splitting R into more pieces than the string's units breaks the
       ratio of piece counts.
     - R, the feeds and the string are built from one half-length piece
       (2.85 by 25.65 um, about 3.06 kOhm), in spice/ and in the layout. R
       is two pieces a side and each side of the string 32, so gain 16 is
       64 pieces over 4.
     - tests/test_netlists.py checks the pieces and their counts, and LVS
       in signoff/core.toml compares the drawn pieces' length. signoff run,
       gain_error_g16 -0.008 to 0.044 % on the extracted core. Met.
   * - 24
     - major
     - Make-before-break is lost at every change to or from gain 2.
     - SEL0 has its own level shifter, and tap 2 closes on SEL0 or when no
       other line is high. tanlix_ctrl closes the new tap one clock before
       it opens the old one, and reset goes through the same overlap.
     - logic bench (logic_bench, 0 failures; the break-before-make fault
       gives 678). signoff run, gain_change_taps: at least one tap closed
       at every instant of both changes at every corner, and
       gain_change_step 7.2 to 11.0 mV. With tap 2 decoded from the other
       lines alone, as before, the same bench at tt (sim gain_change on a
       scratch copy, with the first version of tanlix_ctrl, whose sequence
       differs only by one clock of filter latency) gives no tap closed
       for a moment on the way down to gain 2 and a 33.3 mV step. Met.
   * - 25
     - major
     - The function rows drive SEL from ideal sources, not through
       tanlix_ctrl.
     - tran and gain_change drive GAIN, CLK and RST_N through tanlix_ctrl
       in d_cosim, the bridges at the corner's VDDD and each SEL line
       through 1 kOhm and 10 fF.
     - signoff run, function -0.073 to 0.030 % and gain_change -0.069 to
       0.029 % at every corner. Met.
   * - 26
     - blocker
     - The common-mode loop at gain 2 is positive at DC: cm_loop swept
       from 1 Hz reads 117.8 dB at -180.0 deg at tt, while the old guard,
       which read the phase at 1 kHz, printed 60.8 deg.
     - The cause was the VCM pin, not the OTA: the string's bleeds
       returned the summing nodes' common-mode current through the pin's
       source resistance, and VCM sets the CMFB's reference, the VCM
       reference amplifier and the bias gates, so the output common mode
       moved its own references (doc/notes, "Common-mode loop positive at
       DC through the VCM pin"). The bleeds now return to VCMB, a
       unity-gain copy of VCM inside tanlix_cmfb. Every loop bench sweeps
       from 1 Hz, and benches/loop_margin.py prints a margin only if the
       gain at 1 Hz is above 0 dB and the phase there within 90 deg of
       zero (tests/test_loop_margin.py: a known loop, the same loop
       inverted, a missing and a garbled curve).
     - signoff run at commit abb2898: pm_common_mode 60.2 to 67.7 deg and
       pm_common_mode_other_gains 60.4 to 67.7 deg over gains 2 to 32 and
       the four corners, every one printed by the guard; pm_vcm_buffer
       67.6 to 75.0 deg. Gain 2 has its own start-up and overload rows:
       startup_g2 -0.127 to 0.006 mV, startup_gain_g2 0.005 to 0.048 %,
       no_latch_g2 within 2.3e-7 mV, no_latch_recovery_gain_g2 0.005 to
       0.048 %. With IREF at 0 (a scratch copy, sim startup and overload
       at the four corners) startup_g2, startup_gain_g2 and
       no_latch_recovery_gain_g2 fail. Met.
   * - 27
     - major
     - pm_vref_loop measures a loop through the bench's VCM source: the
       reference amplifier's gate is the VCM pin, which took the CMFB
       bleeds; with 100 kOhm no figure.
     - Fixed with finding 26: the pin drives gates alone. The datasheet
       states a VCM source of up to 100 kOhm.
     - signoff run at commit abb2898: vcm_pin_current (and _high, _low) 0
       nA at gains 2 and 32 at every corner, against -3154 to +929 nA on
       the circuit before the fix (sim vcm_pin); pm_vref_loop 81.0 to
       83.4 deg through the bench's 1 kOhm and pm_vref_loop_vcm_divider
       83.3 to 85.2 deg through 100 kOhm; gain_error_g16_vcm_divider
       -0.008 to 0.044 %. Met.
   * - 28
     - major
     - The model applies the gain-16 noise at every gain: at gain 2 and tt
       the circuit gives 35.5 nV/rtHz against 28.1 at gain 16.
     - The model bench runs noise.sp at every gain, and the model selects
       its density by tap, as it does RL (NOISE2_NV to NOISE32_NV).
       doc/model.md no longer compares the model with its own parameter.
     - signoff run at commit abb2898: model_noise_g2 to model_noise_g32,
       the model's density measured from its own output in Icarus against
       the circuit's .noise, -3.02 to -0.63 %. The old single parameter,
       the gain-16 density, would read -20.8 % against the circuit's
       35.46 nV/rtHz at gain 2, tt (model bench, same run). Met.
   * - 29
     - minor
     - layout/core.py's wiring check treats the Kelvin sense and force
       wires of SP and SN as one net; the README gave the core's area as
       19,843 um2.
     - The check names each wire by its track, so sense and force stay
       apart up to R's heads. The drawn geometry is unchanged.
     - tests/test_layout_wiring.py (the core test fails on the old
       check). signoff run signoff/core.toml, tanlix_core.area_um2 19,292,
       now the README's figure. Met.
   * - 30
     - blocker
     - One trim code cannot serve every gain: the OTA's offset reaches the
       input as about v/G.
     - The MCU trims at each gain that it uses; tanlix_ctrl takes GAIN and
       TRIM on the same clock.
     - signoff run at commit 5111cce: offset_trimmed, the residual at each
       corner's supply and temperature with the code searched at 27 C and
       3.3 V at the same gain, -0.411 to 0.355 mV over 30 samples, five
       gains and four corners, trim_search_ok 1 in every sample. The
       recorded run (Offset trim, below) puts the gain-32 code at gain 2:
       up to 2.20 mV, 11 of 30 samples over 1 mV. Met.
   * - 31
     - major
     - A Cf above the selected tap feeds the virtual ground through the
       idle pieces: a plainly scaled gain-32 Cf takes gain 16 at ss_hot
       from 3.49 to 2.63 MHz (the fifth reading's run on the schematic),
       and with no Cf at tap 32 gain 32 peaked by 2.4 to 3.9 dB (sim ac on
       the commit that added the tap).
     - Cf32, 0.10 pF, closes on its own PMOS switch at gain 32 alone, and
       a reset switch holds its plate at OUT while it is open (doc/notes,
       "Gain 32 peaked with no feedback capacitor of its own" and
       "Gain-32 capacitor plate floated above VDDA").
     - signoff run at commit abb2898: bandwidth_g16 3.68 to 7.20 MHz,
       bandwidth_g32 3.83 to 7.28 MHz, peaking at most 0.036 dB over the
       five gains, pm_differential 70.8 to 82.1 deg and
       pm_differential_g32 67.8 to 73.3 deg. With Cf32's switch on
       swapped select lines (tests/faults/cf32_switch_phase.patch)
       peaking fails. Met.
   * - 32
     - minor
     - A signed 6-bit trim with a 0.5 mV step reaches only 15.5 mV at the
       positive end.
     - Steps of 0.4 to 0.6 mV, range beyond +/-12 mV at both ends.
     - signoff run at commit 5111cce at gain 16: trim_step 0.489 to
       0.514 mV, trim_range 15.6 to 16.4 mV each way, trim_monotonic 0
       wrong-way steps. One unit of bit 4 on bit 5's node
       (tests/faults/trim_unit_wrong_side.patch) fails trim_step. Met.
   * - 33
     - minor
     - The string in a cell beside the core puts its centroid 95 to
       120 um from R's, about 0.1 % of gain for 1 %/mm.
     - One side's string as a leaf cell, placed twice and mirrored about
       the core's centre line with its centroid level with R's.
     - Not built yet: the string is a schematic. The gradient run on the
       plan and on the drawn cells comes with the drawn string.
   * - C1
     - blocker
     - R between the shared source nodes gives V_A - V_B = Vin/(1 +
       gmb/gm), about 0.77 of Vin (sim body).
     - Fixed by finding 16.
     - core_transfer as in finding 16. Met.
   * - C2
     - major
     - The input devices' Vds follows the input, a -gds/gm error near 1 %.
       Held by analysis, not simulated.
     - Cascodes on the input and replica devices take their gates from UP.
     - core_transfer as in finding 16. Met.
   * - C3
     - major
     - Capacitance-only extraction cannot show wire resistance in R's path.
     - Kelvin sense at R's end heads, and the links between pieces joined
       head to head (Layout of the core, below).
     - make series: 1.2 Ohm a side of wiring in series with R, within the
       6 Ohm target, beside 10.5 Ohm a side that Magic places inside the
       pieces' heads. Met.
   * - C4
     - major
     - ABBA per side gives the two sides different centres.
     - Both sides interleaved about one centre, with dummies at every row
       end (Layout of the core, below, and doc/core_layout.png).
     - make gradient: a threshold gradient of 1 mV across the cell moves
       the offset by at most 6.1e-7 mV, a 1 % resistor gradient by 6.9e-9
       mV. With the sides apart, 0.358 and 0.744 mV. Met.

The OTA's first-stage tail is now a regulated cascode with a booster. This
changes a block, and the reason is in doc/notes (the plain tail gave the
OTA's common mode a right-half-plane pole). That repair was judged from a
sweep that began at 1 kHz. Swept from 1 Hz, the common-mode loop at gain 2
was still positive at DC (finding 26), and the path that remained ran
through the VCM pin rather than the tail: with the bench's VCM source at
1 mOhm the loop was negative at DC at every gain and corner. The bleeds'
return to VCMB closes that path. The booster's loop is covered by
pm_ota_booster, 62.4 to 65.0 deg in the signoff run at commit abb2898.

The specified input stage, three recorded attempts
--------------------------------------------------

benches/neutraliser_forms.sp builds the specification's input stage from
the text of the Calvo letter ("Highly-accurate low-voltage
source-degenerated-based V-I converter using positive feedback", section
"V-I converter architecture", Fig. 2; its figures are lost). Every form
uses I_B of 100 uA, 100/1 input halves and diodes, 12 kOhm of res_high_po,
cascoded PMOS feeds and copies from a 20 uA reference and long-channel
tails. Bench voltage sources at 1.65 V hold SUMP and SUMN and measure their
currents.

- Fig. 2a: a diode-connected NMOS on each input device's source node, R
  between the diodes' gate-drain nodes A and B, constant feeds, both halves
  into SUM. Variant diode2 runs the diode and its feed at 2 I_B, with a tail
  of 4 I_B.
- Crossed: the same with each half's drain into the opposite diode node, the
  routing that the letter's text describes. Variant diode2 as above, and
  variant share75 crosses three quarters of each input device and sends a
  quarter into SUM.
- Cross-quad: the folded cross-quad with current copies (each half's
  current copied x3 into the opposite source node, x2 into A against a sink
  of I_B, x2 into SUM, a tail of 6 I_B). Variants long (every sink and tail at
  L=8) and antilatch (L=8 and a 7.5 I_B tail).

transfer is (V_A - V_B)/Vin and current is I_SUM/(Vin/R) with R from the
resistor's own voltage and current, both at +/-25 mV. hysteresis is the
largest difference of V_A - V_B between a slow ramp to +1.2 V and back, at
equal input. From sim neutraliser_forms:

.. list-table::
   :header-rows: 1

   * - Form
     - transfer (tt, ss_cold, ss_hot, ff_cold)
     - current
     - hysteresis, mV
   * - Fig. 2a
     - 0.842, 0.878, 0.840, 0.848
     - 0.904, 0.964, 0.919, 0.897
     - below 0.002
   * - Fig. 2a, diode2
     - 0.885, 0.912, 0.883, 0.890
     - 0.967, 1.027, 0.988, 0.955
     - below 0.001
   * - Crossed
     - 0.889, 0.916, 0.888, 0.894
     - 0.331, 0.348, 0.337, 0.327
     - below 0.001
   * - Crossed, diode2
     - 0.919, 0.939, 0.918, 0.922
     - 0.347, 0.366, 0.356, 0.342
     - below 0.001
   * - Crossed, share75
     - 0.905, 0.928, 0.904, 0.909
     - 0.147, 0.154, 0.149, 0.145
     - below 0.001
   * - Cross-quad
     - 1.007, 1.011, 1.008, 1.005
     - 1.125, 1.176, 1.157, 1.100
     - 847, 1040, 919, 757
   * - Cross-quad, long
     - 1.003, 1.007, 1.004, 1.002
     - 1.092, 1.132, 1.120, 1.071
     - 852, 1039, 911, 768
   * - Cross-quad, antilatch
     - 0.991, 0.998, 0.991, 0.991
     - 1.112, 1.167, 1.151, 1.083
     - 0.008, 0.127, 0.022, 0.003

- Fig. 2a keeps a residual of the order of 1/g + 2/g_D in series with R,
  because with constant feeds and tails the input device and its diode
  change current in opposite directions. Its best variant (diode2) delivers
  0.955 to 1.027 of the current of R, so the gain error at gain 16 would be
  up to 4.5 %, against 1 %.
- Crossed halves bring V_A - V_B closer to Vin but deliver only a third of
  the current of R to SUM, and less as more of the halves is crossed.
- The cross-quad puts Vin across R within 1.1 %, but its output current is
  7 to 18 % high. Its error is set by the copies' ratios and the
  conductance at the source nodes, where the long-channel tails sit, and
  the L=8 sinks move it by only 3 %. With the ratios of the
  text it latches at large inputs (757 to 1040 mV of hysteresis), because a
  cut-off side's x3 copy then equals its whole tail. A 7.5 I_B tail removes
  the latch and keeps the current error of 8 to 17 %.

The best of the three forms misses the 1 % gain row by a factor of about
four, so the product keeps the replica loop, and signoff/pending keeps
core_neutraliser_form with this figure.

Layout of the core
------------------

layout/core.py draws tanlix_core from the kit's layers with klayout.db
(doc/core_layout.png). The mirror loads and the compensation of each side
sit in tanlix_core_load, which stays schematic, so the drawn cell holds the
matched devices alone. The rows run from bottom to top:

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - pieces of R and the feeds
     - FP FN GP GN GN GP FN FP
   * - level shifters, lower
     - LSN LSP LSP LSN LSN LSP LSP LSN
   * - level shifters, upper
     - LSP LSN LSN LSP LSP LSN LSN LSP
   * - input and replica, lower
     - IP RP RN IN IN RN RP IP
   * - input and replica, upper
     - IN RN RP IP IP RP RN IN
   * - cascodes and shunts
     - CIP CRP CRN CIN SHP SHN SHN SHP CIN CRN CRP CIP

Every row has a dummy at each end. A MOS unit is two fingers sharing a
drain (25 um wide, 12.5 um for the cascodes), each shifter unit has its own
n-well and tap ring, and each piece is one half-length res_high_po. Every
group of either side has its centroid on the cell's centre line and at the
mid-height of its rows, so a linear gradient in any direction moves both
sides alike. The nets run on metal 2 tracks in the channels between rows,
metal 3 stubs reach down to the terminals, and metal 3 trunks join the
channels at the right-hand side. The cell is 87.5 by 220.5 um.

R's end heads (SP at GP, SN at GN) each carry two stubs. One goes to the
level shifters' gates and carries no current, and the other to the shunt's
source, so the two meet only on the head's metal 1 (C3). The links in
series with R join neighbouring heads directly: CR and RMIDN on metal 1,
RMIDP on metal 2 over RMIDN.

signoff/core.toml judges the cell alone: zero errors in Magic's full rules
and the kit's KLayout deck, an LVS match, and core_transfer 1.0007 to 1.0009
on the extracted core inside the schematic circuit. Its planted fault
(tests/faults/quad_pattern_slip.patch, one upper quad unit typed RP in place
of RN) fails LVS.

Neither deck reports the kit's rules diff/tap.22 (hvi encloses every
diffusion and tap that it marks by 0.18 um) or hvntm.3 (hvntm encloses every
n+ diffusion inside hvi by 0.185 um). layout/marker_check.py measures both on
the core's GDS in make test (make markers), and its run of 2026-12-26 finds no
place under either. Each nfet unit draws both layers past its diffusion,
beyond its abutment box, and each tap strip draws hvi 0.18 um past its tap.

- make series: Magic's resistance extraction of the drawn core
  (runs/core_rc.toml) with 100 uA between the two shunts' source contacts.
  R as sensed at the shifters' gates is 12282.6 Ohm against 12259.1 Ohm for
  the four pieces alone, so 11.8 Ohm a side, or 0.19 % of gain if all of it
  were in series. Of this, 10.5 Ohm a side lies inside the B heads of the
  two pieces: Magic gives 5.2 to 5.3 Ohm between a B head's device terminal
  and its metal 1, against 0.5 to 0.8 Ohm for an A head drawn alike, and the
  figure followed the head when the row was flipped. Every piece carries
  one B head, the string's as well, so that part belongs to the piece and
  not to the wiring. The wiring proper is 1.2 Ohm a side, within the 6 Ohm
  target. The force path keeps 33.5 Ohm a side out of the voltage across R.
  The first layout, with every link through a track, gave 13.9 Ohm a side
  (doc/notes/core-series-links.md).
- make gradient (runs/gradient.py): the core written unit by unit from the
  drawn placement, inside the schematic circuit, and the offset bench at tt
  at gains 2 and 16. Against the same netlist with no gradient, a threshold
  gradient of 1 mV across the cell's width moves the offset by 6.1e-7 mV,
  1 mV across its height by 6.1e-9 mV, and a 1 % gradient of the pieces'
  sheet resistance across the width by 6.9e-9 mV. With the P groups moved
  to one side of the centre line and the N groups to the other, the same
  gradients give 0.358 mV and 0.744 mV (C4).

Offset trim
-----------

tanlix_trim is a signed 6-bit current DAC at the summing nodes. Its 63 units
and its reference are one PMOS of 2/20 each, from VDDA. Bits 0 to 4 steer 1
to 16 units into SUMP and bit 5 steers 32 into SUMN, and a bit that is off
steers its units into VSSA, so every unit always runs and code 0 injects
nothing. A current at SUM stands for an input of I R/2, so the step is one
unit's current times R/2. ITRIM, a fifth of VCM/(22 Rp) made by a cascoded
copy of the centre-tap diode in tanlix_bias, feeds a diode of 60 units, so
the step is VCM/3300 and follows the resistor corner and temperature. The
TRIM lines take the SEL lines' level shifter, now a leaf of its own
(tanlix_level_shift), and read 0 with VDDD absent.

The microcontroller's search (benches/trim_search.inc) reads the offset at
its start code, jumps by the reading over the nominal 0.5 mV step while the
reading improves, then walks one code at a time towards zero while the
reading improves, unless the reading is already within 0.2 mV. The trim
bench runs it at 27 C and 3.3 V on the corner's process from gain 32 down,
each gain starting at the code of the gain above (0 at gain 32), then reads
each gain's residual at the corner's own supply and temperature in the same
deck. Every operating point of the circuit is a fresh gmin-stepped solution
of about 2 s (doc/notes/dc-sweep-keeps-no-state.md), so the search takes one
to three readings a gain, and a run of five gains about 20 s.

The first version of the search stopped at the first reading that did not
improve and never tried a single step, and tests/test_trim_search.py showed
it missing the best code in three cases: steps shrinking with the code
(+0.245 mV kept where the next code reads -0.080 mV), a 2 mV step at the
major carry (-1.3 mV kept where code -1 reads +0.7 mV) and a 0.4 mV step
with 0.22 mV at code 0. The walk fixed all three. tests/test_trim_search.py runs it on behavioural decks: a
linear offset, growing and shrinking steps, a 2 mV step at the major carry,
steps 20 % off nominal, both clamps, and a missing, railed or unsolvable
reading, which must leave trim_ok at 0.

Recorded runs, each at commit b0f6523 with a scratch deck on the trim
bench's circuit:

- The draw survives the change of temperature. With 3 samples at ss_cold and
  ss_hot, the offset at gain 2 and code 0 read after switching to 27 C and
  3.3 V was -0.752156, -1.50109 and -4.24037 mV from both corners, equal to
  every printed digit, and the reading back at the corner's own conditions
  matched the first one within 2.2e-6 mV.
- Finding 30 with the trim built: 30 samples at tt, the code searched at
  gain 32 applied at gain 2, leave -1.72 to +2.20 mV at gain 2 (sigma
  0.99 mV, 11 of 30 over 1 mV). The code searched at gain 2 leaves at most
  0.259 mV. The two codes differ by -3 to +4.
- Noise at gain 16 with the trim at code -32 read 29.95 and 33.73 nV/rtHz at
  tt and ss_hot with ITRIM at 1.2 uA into 15 units, 10.4 and 11.2 nV/rtHz in
  quadrature over code 0, with 9.0 nV/rtHz from the IREF copy alone
  (doc/notes/trim-reference-noise.md). With 4.9 uA into 60 units it reads
  28.76 and 32.55 nV/rtHz (sim noise).

Control logic and gain changes
------------------------------

tanlix_ctrl synchronises GAIN over two flops and takes a code once three
edges running have seen it, then raises the new line one clock before it
drops the old one (doc/logic.md). The logic bench found two faults in the
first version of the RTL, each with a note in doc/notes:

- A GAIN pulse between one and two clocks long spans two edges, and the
  first filter, which asked for two, took it (gain-filter-one-clock). A
  third register fixed it.
- A reset one clock after the target had moved, or from some power-up
  states, raised three lines or dropped one before its successor was high
  (reset-three-lines). Reset now keeps the lowest high line and points
  the target at it.

The level shifters close a tap within a few nanoseconds, since a strong
NMOS pulls the ratioed node down, and open it slowly through the weak
load. A copy of the RTL that swaps the taps on one clock (break before
make) therefore still kept one tap closed in sim gain_change at tt, with
a 9.8 mV step, the same as the product gave in that run (first version of
the RTL, scratch copy). The overlap clock is margin on top of
that asymmetry, and the logic bench, not the transient, is what catches an
RTL that drops it (the planted fault). With tap 2 decoded from the other
lines alone, the transient does show the open moment (finding 24).

The benches clock the logic at 2 MHz, because every edge costs the analog
solver steps (doc/notes/cosim-clock-cost.md). The flow times it at 50 MHz,
and the gain change at 50 MHz runs outside CI (below).

Runs outside CI
---------------

``make crossings`` runs each block's shortest bench at corners the table
leaves out, and the whole circuit on a slow ramp, with the drawn core
extracted. The corners are ss at -40 C with resistors and capacitors low,
ss at 85 C with them low, ff at 85 C and 3.0 V with them high, and ff at
-40 C and 3.6 V with them high. Every row of those benches was met. The
figures below are from the run after SEL0 got its own level shifter, which
gave the same figures to the digits shown as the run before it:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold, passives low
     - ss_hot, passives low
     - ff_hot, 3.0 V
     - ff_cold, passives high
   * - gain_error_g16, %
     - -0.009 to 0.045 over the four
     -
     -
     -
   * - core_transfer
     - 1.0008 to 1.0009 over the four
     -
     -
     -
   * - saturation_margin, mV
     - 55.3
     - 96.1
     - 103.6
     - 115.7
   * - CR, V
     - 0.140
     - 0.345
     - 0.458
     - 0.231
   * - pm_core_loop, deg (gains 2 and 16)
     - 68.0, 68.8
     - 65.1, 66.2
     - 75.3, 76.0
     - 80.1, 80.6
   * - pm_differential, deg
     - 71.1 to 84.5 over the four, worst at ss_cold with passives low
     -
     -
     -
   * - pm_common_mode, deg
     - 60.97 to 67.6 over the four
     -
     -
     -
   * - pm_ota_booster, deg
     - 62.3
     - 66.0
     - 61.9
     - 61.8
   * - pm_vref_loop, deg
     - 79.6 to 83.1 over the four
     -
     -
     -
   * - switch on-resistance, force and sense, kOhm
     - 0.562, 0.703
     - 0.644, 0.805
     - 0.531, 0.663
     - 0.443, 0.553

The saturation margin at ss_cold with passives low, 55.3 mV, is the closest
to its 50 mV row, set by the centre-tap sink at CR of 0.140 V. The first
run with the drawn core gave 48.7 mV there, before the bias reference was
made of the same half-length pieces as R (doc/notes/reference-pieces.md).

Other runs:

- The gain change of gain_change with the logic clocked at 50 MHz, so that
  the overlap lasts 20 ns, at ss and -40 C with VDDD at 1.62 V and
  passives high, where the level shifters are slowest: gain_change
  -0.039 %, at least one tap closed throughout, and a 10.1 mV step across
  the force switches (gain_change_step). All three rows are met.
- Start-up with VDDD at 1.62 V and VDDA at 3.6 V at -40 C (ff devices,
  passives low), either supply first: startup 1.82 mV, startup_gain
  0.044 %.
- The whole circuit at ff_cold on a ramp of 0.1 mV/us to -1.2 V, +1.2 V and
  back (latch_sweep): 0.071 mV of output hysteresis at gain 2 and 0.74 mV
  at gain 16, 0.029 and 0.017 mV across R, with the largest output 1.20 V
  and 3.46 V differential. No latch. In the schematic run, at 1 mV/us the
  output read 26 mV at gain 16, which is its recovery from saturation, not
  a second state.
- From the schematic run, before the core was drawn: noise at gain 16 with
  force and sense switches twice as wide, from a copy of tanlix_rl_array,
  27.864, 24.619, 31.543 and 23.709 nV/rtHz against 27.870, 24.624, 31.551
  and 23.714 nV/rtHz as built. The output falls by 0.03 %, which is the
  switches' own thermal noise, and shows no sign of the negative-noise
  artefact of a fully-on NMOS.
- From the schematic run: shunt headroom at the gain-2 peak over IREF of
  16, 20 and 24 uA, from a scratch deck on the dc testbench, 32.5 %,
  30.0 %, 34.0 % and 31.6 % of the shunt's bias left at tt, ss_cold, ss_hot
  and ff_cold, the same to 0.02 % at the three IREF values. SUMP sat at
  1.655, 1.674, 1.643 and 1.663 V.
- From the schematic run: sim tail, recorded for the tails, 155, 162, 157
  and 153 uA a side, with 4.7 to 6.7 uS of output conductance and
  16.4 pA/rtHz of noise at 100 kHz. The centre-tap sink carries 87 to
  111 uA of common mode only.

Operating point
---------------

From the signoff run's dc at gain 16 with zero input, in volts.

.. list-table::
   :header-rows: 1

   * - Node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - OTA inputs (SENP, SENN)
     - 1.665
     - 1.722
     - 1.627
     - 1.688
   * - first-stage tail
     - 0.596
     - 0.558
     - 0.587
     - 0.587
   * - first-stage outputs (X1P, X1N)
     - 2.164
     - 1.698
     - 1.880
     - 2.432
   * - load gate (VCMC)
     - 1.788
     - 1.379
     - 1.492
     - 2.082
   * - outputs (OUTP, OUTN)
     - 1.651
     - 1.653
     - 1.649
     - 1.652
   * - source node (AP)
     - 0.615
     - 0.525
     - 0.637
     - 0.585
   * - centre tap (CR)
     - 0.300
     - 0.149
     - 0.362
     - 0.219
