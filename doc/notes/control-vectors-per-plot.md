# Vectors made between two op runs were gone at the second

The first model_core deck printed empty figures and "vector vr_lo is not
available" after its second `op`.

Cause: every `op` opens a new plot, and a vector made with `let` belongs to
the plot that was current, so the second run's plot does not have it.

Fix: values that must outlive a run are kept as strings (`set vr_lo =
"$&x"`), as the dc bench does, and read back as `$vr_lo`.
