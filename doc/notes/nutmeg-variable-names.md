# Loop variables and failed lets in nutmeg gave wrong figures

While the neutraliser_forms bench was written, a loop over the forms printed
"hysteresis_ = 0.0085" for every form, and every current figure came out
nan although the resistor's current was saved.

Cause: nutmeg takes the longest name after `$`, so `$f_mv` is a variable
named f_mv and `x$f.sp` one named f.sp. `ir_$f[1]` reads element 1 of the
list in f, not element 1 of the vector ir_fig2a. A `let` that fails also
leaves its name unset, and `$&e` then prints the constant e (2.71828), while
a name set in an earlier pass of the loop prints that pass's value.

Fix: suffixes are held in variables (`$f$mv`), a vector is copied to a plain
name before it is indexed, and dotted device names are aliased one `let` per
form before the loop. Every result is unlet at the start of each pass and
printed only when its own length check passes, otherwise as nan, and no
result has the name of a nutmeg constant.
