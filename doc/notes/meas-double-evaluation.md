# .meas lost its value with run in the control block

Decks that held `.meas` lines and also called `run` inside `.control`
printed "no value" for some measurements, or a stale value from the other
evaluation.

Cause: in batch mode ngspice runs the dot analysis once on its own, and
`run` in the control block runs it a second time. The measurements are then
evaluated twice, and a failed measurement keeps its old value.

Fix: a deck with `.meas` has only `set num_threads=1` in its control block
and no `run`. Decks that compute figures with `let` and `echo` (body,
switch, tail) run their analysis explicitly and have no `.meas`.
