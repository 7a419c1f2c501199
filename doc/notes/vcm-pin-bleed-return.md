# Common-mode loop positive at DC through the VCM pin

cm_loop, swept from 1 Hz, read 117.8 dB at -180.0 deg at gain 2 and tt, flat
down to the first point. The loop was positive at DC and only conditionally
stable. The old guard looked at the phase at 1 kHz only, which had risen to
near -168 deg there, so the row printed 60.8 deg. At gain 16 the same bench
was negative at DC (64.3 deg at tt, 61.2 deg at ff_cold). bias_loop read
-180.0 deg at 1 Hz with the bench's 1 kOhm VCM source and +180.0 deg with
100 kOhm, so pm_vref_loop also described the bench's source more than the
circuit.

Cause: the bleed resistors Rb ran from SENP and SENN to the VCM pin, so the
summing nodes' common-mode current flowed through the pin's source
resistance. VCM is the reference of the CMFB, of the VCM reference amplifier
and of the cascode and feed gates in tanlix_bias, and through them it sets
the OTA booster gate and the drain sources. The output common mode therefore
moved its own references, a second path around the CMFB with the opposite
sign. The pin carried -0.18 uA (tt, gain 2) to -3.15 uA (ss_cold, gain 32)
and +0.93 uA at ss_hot, gain 32 (vcm_pin bench on the old circuit). With the
bench's source at 1 mOhm, cm_loop was negative at DC at every gain and
corner (start phase -0.03 deg, 60.3 to 67.8 deg). A purely differential bleed
with a private midpoint was also negative at DC, but then nothing held the
summing nodes' common mode, and core_sump moved to 1.58 to 1.86 V at gain 16
over the corners.

Fix: the bleeds return to VCMB, a unity-gain copy of VCM made by a small
two-stage amplifier in tanlix_cmfb (NMOS pair at 10 uA, PMOS common source
into a 40 uA sink, 0.8 pF Miller capacitor with a nulling resistor). The VCM
pin now drives gates alone. The buffer's input VCMBS is a port joined to VCMB
in tanlix, and vcm_buffer_loop opens it there. Supply power at tt rose from
3.30 to 3.48 mW.

| Figure (bench, corners) | Before | After |
|---|---|---|
| cm_loop start phase, gain 2 | -180.0 deg | -0.03 deg |
| pm_deg, cm_loop, gains 2 to 32, four corners | no figure at gain 2 | 60.2 (ff_cold, gain 2) to 67.8 deg |
| pm_deg, bias_loop, VCM through 1 k to 100 kOhm | no figure | 81.0 to 85.2 deg |
| pm_deg, vcm_buffer_loop, four corners | | 69.2 to 72.1 deg |
| vcm_pin_na, gains 2 and 32, four corners | -3154 to +929 nA | 0 |
| dc gain_error_pct, gain 16, VCM through 100 kOhm | | -0.008 to 0.044 % |
| VCMB - VCM, dc, gain 16 | | -0.24 to -0.65 mV |
| current into VCMB, dc, gain 16 | | -0.90 to 2.86 uA |

The summing nodes' common mode is unchanged by the buffer (core_sump 1.627
to 1.720 V at gain 16 over the corners, against 1.627 to 1.724 V before), so
the saturation margins stand. Every figure above comes from `signoff sim` of
the named bench with `--samples 0`.

One mistake came on the way. The buffer's feedback input first sat on the
pair's output side instead of its diode side, so the loop was positive and
VCMB settled at 3.16 V with the summing nodes at 2.62 V. vcm_buffer_loop read
-66.8 dB at 180 deg at 1 Hz and printed no margin.
