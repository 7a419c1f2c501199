# Cascoded level-shift feeds ran out of headroom at 3.0 V

The feeds into UP and UN were first cascoded PMOS like the drain sources.
At VDDA 3.0 V the cascode left saturation when UP rose with a full-scale
input, and the feed current dropped at the input peaks.

Cause: UP sits a feed resistor above the replica's gate and follows the
input up to about 2.2 V, which leaves too little for a degenerated source
plus a cascode below 3.0 V.

Fix, first cut: the feeds had no cascode, with two res_high_po units of
degeneration. That fix fell short at ss_hot, where the feed left saturation
at the gain-2 peak (see thd-stretch-ss-hot.md). The feeds now take one unit
of degeneration (0.15 V) and a cascode whose gate comes from a replica leg,
which fits under UP with at least 120 mV over Vdsat on both devices.
