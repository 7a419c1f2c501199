# tanlix_ctrl in d_cosim counted two clocks on every edge

A scratch deck of the adc_bridge of benches/ctrl.inc and a 4-bit counter of
rising edges in Icarus, clocked from a 2 MHz pulse, read 6 after three rising
edges of the analog clock. In a deck of ctrl.inc with no analog circuit, the
logic left reset and took GAIN one clock early, and the new tap line rose on
the same edge as target instead of one clock later.

Cause: the adc_bridge gives X while its input is between in_low and in_high
(0.3 and 0.7 VDDD), and Icarus takes both 0 to X and X to 1 as rising edges.
Each edge of CLK clocked the logic twice, 0.4 ns apart, so the synchroniser,
the three-edge filter and the reset ran at twice the clock. The overlap still
lasted one clock, from the second of a pair of edges to the first of the next.

Fix: benches/tanlix_ctrl_cosim.sv reads CLK as high only once it is known
high, which leaves one rising edge per clock. The bridge thresholds stay at
the pins' input levels. The counter deck with a single threshold of 0.5 VDDD
read 3, and the deck of ctrl.inc then followed the logic bench's timing.

At tt, `signoff sim signoff/tanlix.toml gain_change --corner tt` and the same
for gain_change_g32 give a force-switch step of 8.66 and 10.31 mV (8.77 and
10.36 mV before). The settled gains and the tap counts are unchanged.
