# THD stretch row missed at ss_hot

thd_g2 was met at every corner, with -67.5 dBc at ss_hot as its worst, and
the stretch row of -70 dBc was missed there alone. With ideal feeds the same
bench read -79 dBc.

Cause: the level-shift feed PMOS left saturation at the gain-2 peak at
ss_hot (Vsd 0.21 V against Vdsat 0.26 V), so the feed current, and with it
the shifter's Vsg, moved with the signal. The core's mirror loads also sat
in triode at every corner, which cut the local loop's gain.

Fix: the feeds take one unit of degeneration and a cascode from a reference
leg of their own, the loads are 100/4 with a cascode gate that leaves them
about 0.1 V over Vdsat, and the dc bench prints the worst saturation margin
of the signal-path devices as a row (saturation_margin, at least 50 mV). The
signoff run gives thd_g2 -78.4 to -84.3 dBc, so the stretch row is met at
every corner.
