# Trim reference added 10 nV/rtHz at full code

With the trim at code -32, noise at gain 16 read 29.95 nV/rtHz at tt and
33.73 at ss_hot, against 28.07 and 31.79 at code 0, so the DAC added about
10.4 and 11.2 nV/rtHz in quadrature. The plan expected about 5.

Cause: the per-device summary of .noise (a scratch copy of the noise bench
with one point per summary) put 9.0 nV/rtHz of the input-referred total on
XTRB, the copy of the centre-tap diode's gate that makes ITRIM, 3.9 on the
trim's reference diode and 2.8 on the 32 units of bit 5. XTRB ran at 1.2 uA
in weak inversion, and the PMOS mirror copied its noise current into SUMN
32/15 times at full code.

Fix: ITRIM is a fifth of the reference leg (4.9 uA, XTRB and XTRC 40 um
wide) and the diode is 60 units, so each unit still carries 82 nA. The noise
current of the copy grows as the square root of its current while its gain
to the units falls four times, so its share halves. Noise at gain 16 with the
trim at -32 is now 28.76 nV/rtHz at tt and 32.55 at ss_hot (signoff sim
noise). An RC filter on the unit gates would cut it further, but a resistor
large enough to beat its own thermal noise at 100 kHz (tens of megohms)
settles in milliseconds after power-up, so it was not added.
