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
g5v0d10v5 devices have a gds of several uS below 0.4 V. A common-gate booster
at the diode's current density holds the bottom device's drain near 0.25 V,
with its gate five res_high_po units above the diode. After the fix the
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
  3.47 to 3.31 MHz at ss_hot. The bottom device is now 19/1, and the ac bench
  gives 3.50 to 6.85 MHz.
