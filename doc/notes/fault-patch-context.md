# Two planted faults no longer applied after the fifth tap

After the fifth tap and the 3-bit gain code went in, `patch --dry-run` of
tests/faults/logic_break_before_make.patch and
tests/faults/string_piece_missing.patch failed on rtl/tanlix_ctrl.sv and
spice/tanlix_rl_array.sp. A fault that does not apply cannot fail its row,
so model_gain_g16 and logic_bench had lost their planted faults.

Cause: both patches carried context from the old files. The sequencer's
comparisons are 5 bits wide now (5'b00000 in place of 4'b0000), and the
string continues past tap 16 to 64 pieces, so the lines after XR32 changed.

Fix: both patches were made again against the new files, with the same
change and the same header. Applied to a copy of the tree, the sequencer
fault gives 1756 logic bench failures (all of them breaks of the
invariant), and the string fault gives model_gain_error_pct = -3.08 % at tt
(`signoff sim signoff/tanlix.toml logic --corner tt` and
`signoff sim signoff/tanlix.toml model --corner tt` in the copy).
