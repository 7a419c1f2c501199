# THD stretch row missed at ss_hot

thd_g2 is met at every corner, with -67.5 dBc at ss_hot as its worst
(-77.5, -80.9 and -72.8 dBc at tt, ss_cold and ff_cold) in the signoff run.
The stretch row of -70 dBc is missed at ss_hot only.

Cause: not isolated yet. The harmonics have not been traced to a block at
that corner.

Fix: none yet. The stretch row gates nothing and is printed by every
signoff run.
