# OTA tail put a right-half-plane pole in the common-mode loop

With the slow path added to tanlix_cmfb, cm_loop printed pm_deg near 414 deg
at gain 2, with the real margin near 54 deg. Opening the loop at VCMC showed
why. Both the old and the new circuit had a loop gain that was negative at
DC, with a phase that rose from -180 deg instead of falling from 0 deg.

Cause: the OTA's input common mode follows its outputs through the string
(0.8 of it at gain 2, with Rb to VCM below the tap). A rising input common
mode raises the tail node, the plain 16/1 tail then carries more current, the
first-stage drains fall and the outputs rise further. Through the
high-impedance first-stage drains this inner loop has a gain near 30 at tt
(from the loop gain with the real tail and with an ideal one), so the OTA's
own common mode has a right-half-plane pole, near 80 kHz by its phase. The
outer loop was stable, but its low-frequency phase sat at the edge where
cm_loop unwraps from 1 kHz, and any extra low-frequency lag moved the printed
figure by 360 deg.

Fix: the tail is a regulated cascode. An ideal tail made the loop gain
positive at DC, and a tail resistance above about 10 MOhm did so at tt. A
plain cascode in the 0.6 V below the pair gave about 0.3 uS, because
g5v0d10v5 devices have a gds of several uS below 0.4 V. A common-gate booster holds
the bottom device's drain (TS) near 0.3 V. After the fix the
loop phase starts at 0 deg (checked at ff_cold gain 2 and ss_hot gain 16), and
cm_loop prints 60.6 to 67.5 deg at the four corners and gains 2 and 16.

Two mistakes came on the way.

- The booster first drove the cascode gate straight from its drain. A common
  gate is non-inverting, so the local loop was positive and the operating
  point settled with the cascode fully on or the tail near 3 uA. The
  booster's current is now folded through a PMOS mirror, so the drain node
  rising pulls the cascode gate down.
- With the bottom device at 0.25 V and the booster's 2.5 uA through it, the
  pair's current fell from 43 to about 37 uA, and bandwidth_g16 fell from
  3.47 to 3.31 MHz at ss_hot. The bottom device is now 19/1.
- The booster's gate first sat five res_high_po units above the 10 uA bias
  diode, an IREF current across resistors, so TS moved with IREF and the
  resistor corner. The bottom device then kept only 49 to 55 mV over its
  Vdsat at tt and ss_hot (dc, sat_margin_mv). The gate now comes from
  tanlix_bias (VBOOST), a copy of the VCM reference current through three
  units into a diode at the booster device's density, so TS sits at 0.31 to
  0.35 V over the four corners and the drop holds over IREF.
- Feeding the whole OTA bias from the VCM reference instead was tried and
  dropped. The bleed resistors carry the summing nodes' common mode into the
  VCM pin, which every bench drives through 1 kOhm, so the OTA's tail and
  sinks then followed the output common mode through a second path. cm_loop
  read 423 deg at ff_cold, with the loop phase at +170 deg at 1 kHz, and
  63 deg once the VCM source resistance was set to 1 Ohm.
