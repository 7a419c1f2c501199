# The gain filter took pulses between one and two clocks long

The first tanlix_ctrl compared the synchronised code with its value one clock
earlier, so a code seen on two rising edges in a row was taken. A pulse on
GAIN longer than one clock but shorter than two can span two edges, and was
then taken as a new gain. The logic bench showed it at the first run.

Failing sequence: settled at gain 2 (GAIN = 0), GAIN goes to 1 for 30 ns
(1.5 clocks) across two rising edges and returns to 0. SEL went 0001, 0011,
0010 and back through 0011 to 0001, a full change to gain 4 and back. The
same happened to a change from 0 to 3 or from 1 to 2 whose two bits arrived
1.5 or 1.9 clocks apart: the code between them (1 or 2, or 0 or 3) was
selected for a few clocks on the way.

Fix: a third register behind the synchroniser, and a code is taken only when
three edges in a row have seen it. A pulse shorter than two clocks spans at
most two edges. The latency from a pin change to the new line alone grows by
one clock, to at most 7 clocks.
