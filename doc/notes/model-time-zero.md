# The model gave gain 0 until the select first changed

The first gain-code sweep of tanlix_model printed a gain of 0.000 at gain 2
and the right gain at 4, 8 and 16. Its zero-input record at gain 2 was all
zeros, noise included.

Cause: the tap resistance, gain and poles were worked out in `always @*`
blocks. Icarus starts such a block waiting for a change, and the
declarations' initial values and the plusarg overrides were settled before
it first waited, so nothing woke it. The sweep starts at gain 2, which is the
select's initial code, so the gain stayed at 0 until the select moved.

Fix: the closed-loop figures are worked out in the time step itself, from the
select and the parameters of that step, and the outputs are set there too.
Only the NaN on an unknown select has its own block on `sel`, so that it
shows at once. The unit test of the tap decode starts at the initial code
for this reason.
