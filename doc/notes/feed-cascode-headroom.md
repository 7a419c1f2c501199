# Cascoded level-shift feeds ran out of headroom at 3.0 V

The feeds into UP and UN were first cascoded PMOS like the drain sources.
At VDDA 3.0 V the cascode left saturation when UP rose with a full-scale
input, and the feed current dropped at the input peaks.

Cause: UP sits a feed resistor above the replica's gate and follows the
input up to about 2.2 V, which leaves too little for a degenerated source
plus a cascode below 3.0 V.

Fix: the feeds have no cascode. Their two res_high_po units of degeneration
hold the feed current within about 0.01 % over that swing.
