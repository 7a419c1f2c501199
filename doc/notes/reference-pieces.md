# Half-length pieces in R took 5 mV from the centre-tap sink

After R and the feeds became half-length pieces, the crossing corner ss_cold
with passives low gave 48.7 mV of saturation margin (make crossings, dc at
gain 2), under the own row's 50 mV. The worst device was the centre-tap sink
XCTR1, whose drain sits at CR.

The currents through R/2 and the feeds are copies of VCM across the bias
reference, which was still eleven full units. Each half-length piece
carries a whole head, so R/2 grew by 1.9 % against the reference, and the
drop across it took CR 7 mV lower.

Fix: the reference is 22 half-length pieces, so B R/2 and F Rfeed are
ratios of piece counts again. The same corner then gave 55.3 mV, and ss_cold
73.5 mV (signoff sim runs/crossings.toml dc at gain 2).

The offset row's 3 sigma at gain 2 moved from 6.1 to 7.8 mV with this
change. The circuit before it, with eleven unconnected pieces added to the
bias, gives the same 7.9 mV at tt (sim offset, 30 samples), so the move
comes from the fixed-seed draws, which follow the netlist's device order,
and not from the reference.
