# Trim step rose by a quarter with a wide reference

To cut the simulated device count, the trim DAC's reference of 60 units
(each 2/20) was tried as 15 devices of 8/20, the same total width at the
same length. trim_steps at gain 16 then read steps of 0.626 to 0.648 mV at
tt and 0.650 to 0.675 mV at ff_cold, against 0.493 to 0.509 mV with the
units, so trim_step (at most 0.6 mV) would fail.

Cause: at 20 um length a 2 um PMOS carries about 27 % less current per
micron than an 8 um one at the same gate voltage, so the units copy less
than a sixtieth of ITRIM. The ratio of a mirror is exact only between
devices of one geometry.

Fix: the reference stays 60 units of the unit's own size. The device count
that it costs is accepted.
