# Icarus 13 refused three forms in the real-number model

The first cuts of tanlix_model and its testbench failed in Icarus in three
ways.

- A NaN from `$bitstoreal` in a `localparam` stops elaboration ("Unable to
  evaluate real parameter").
- `$value$plusargs` into an element of a real array fails at run time ("second
  argument must be a variable"), and unpacked array parameters are not
  supported.
- A `case` on a `string` compiles, then stops vvp with "%cmp/u operand width
  mismatch" after the first branch has run, so the log still holds a figure.

Fix: the NaN is set in an `initial` block, every tap has its own scalar
parameter and variable, and the testbench picks its test with `if` and `==`.
The model bench fails on any line of vvp's log that starts with ERROR or
FATAL, not only on its exit status, because of the third case.
