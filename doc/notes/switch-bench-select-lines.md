# Switch bench lost its netlist with the fifth select line

At the commit that added tap 32, benches/switch.sp ran no analysis. ngspice
stopped on "Too few parameters for subcircuit type tanlix_rl_array" for all
three instances, so the bench printed no on-resistance and no well current.

Cause: tanlix_rl_array gained SEL4, and the bench's instances still had four
select pins, so every later pin moved up by one.

Fix: the bench drives SEL3 and SEL4 from {gain}, so it runs at gain 16 or 32,
and sums the well current of every device whose well follows its tap or
OUT: the switch sets of taps 2 to 32 on both sides and the Cf32 switch. The
sum is a loop over sides, devices and currents. Inside it the names are
written as {$side}.{$device}, because nutmeg takes the dot after $side as
part of the variable's name and substitutes nothing (see the note "Loop
variables and failed lets in nutmeg gave wrong figures").

With a full-scale output (2.05 and 1.25 V) the wells take 5.6 pA at ss_hot
at gain 16 and at gain 32, and below 0.1 pA at the other corners. The force
switch reads 0.64 kOhm and the sense switch 0.80 kOhm at ss_hot.
