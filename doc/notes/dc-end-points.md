# dc bench never measured gains 2 and 4

benches/dc.sp swept VDIF with .dc between brace expressions, -0.4/gain to
0.4/gain, and found the outputs at the end points. At gains 2 and 4 the find
failed with "out of interval", so the DC gain there was never measured.

Cause: the end point of a .dc sweep given by an expression can land a
rounding error inside the last point, so a find at exactly that value falls
outside the sweep.

Fix: the deck now takes every point from its own operating point, with VDIF
set by alter to values read from nodes that carry gain and half scale. It
prints the gain error at every gain, which the row gain_error_g2_to_g8 holds
to 1 %, and the same at IREF of 16 and 24 uA.
