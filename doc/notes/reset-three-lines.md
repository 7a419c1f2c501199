# A short reset could leave three tap lines high

In the first tanlix_ctrl, reset closed tap 2 beside the line in force but
left target alone. If reset reached the sequencer for a single clock just
after target had moved to a new code, and before the new line rose, the
release found target pointing at a line that was not high.

Failing sequence: settled at gain 8 (SEL 0100), GAIN goes to 3, and RST_N is
low for one clock four clocks later. SEL went 0100, 0101, 1101, 1000: three
lines high, and two or more for two clocks in a row. The reset test found a
worse case among the power-up states. With SEL 0110 and target 3, reset went
straight to 1000, opening taps 4 and 8 on the clock tap 16 closed. With three
or four lines high it added SEL0 and kept them all for a clock.

Fix: in reset, with more than one line high, the lowest of them is kept and
target is set to it. With one line high, SEL0 closes beside it and target is
set to gain 2. target then names a line that is high after every reset
clock, so a release at any clock ends as a normal change does.
