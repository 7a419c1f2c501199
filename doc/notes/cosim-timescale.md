# tanlix_ctrl stood still in d_cosim

The first deck that ran tanlix_ctrl through d_cosim gave SEL lines stuck at
zero for 3.5 us, with RST_N released and the clock running. ngspice printed
no error.

The Icarus shim advances the Verilog in ticks of the design's time unit, and
with no `timescale in the compiled files the unit was one second. The
simulation never reached its first tick, so no clock edge was ever seen.

Fix: the d_cosim top (benches/tanlix_ctrl_cosim.sv) sets `timescale 1ns / 1ps
and is compiled ahead of the RTL. The same deck then showed the reset, the
overlap clock and gain 16 one clock later.
