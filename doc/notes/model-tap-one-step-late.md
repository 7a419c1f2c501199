# The model kept the previous tap after a select change

The first run of the model's noise test, which steps the select through
gains 2, 4, 8, 16 and 32, printed 2.0013 at gain 4, 4.0022 at gain 8,
8.0054 at gain 16 and 16.0026 at gain 32. Each code read the gain of the
code before it. The gain test at one code, which sets the select at time 0,
gave the right figure (31.9992 at gain 32).

Cause: the pole factors are worked out once a tap changes, when a time step
sees a select different from the one they were worked out for, because two
exponentials a step took about a third of the model's run time. The decode
still came from continuous assignments on sel. When the testbench moved sel
at the time of a step, the step ran before the wires had settled, worked the
factors out for the old tap, and recorded the new select as done, so nothing
recomputed them.

Fix: the decode is a function of sel, called in the time step itself. The
same run then gave 4.0024, 8.0036, 16.0077 and 31.9934. The unit test of the
decode walks all five codes and the overlaps in one run, so a lag of one
code shows there.
