# Output common mode sat 10 mV and more above VCM

The first tanlix_cmfb compared the sensed output common mode (CMS) with VCM
in one NMOS pair. The diode on the CMS side is VCMC, which mirrors into the
OTA's first-stage loads. The dc bench put the outputs 10 to 16 mV above
1.65 V at the four corners, and 2.7 to 26 mV over 10 mismatch samples at tt.

Cause: at equilibrium the VCMC diode must carry exactly the loads' share of
the OTA tail, divided by the loads' mirror ratio. That current comes from a
different reference and a different tail than the pair's own, and the loads
sit at a lower Vsd than the diode, so the pair ran about 1.6 uA out of
balance at tt. Divided by the pair's gm this is about 9 mV at its input. The
two reference paths and the two mirrors also add random current error (we
estimate about 5 %), which accounts for most of the 7.9 mV sigma.

Fix: the error amplifier has two paths.

- The fast path is the old pair, with less gm (3/2 devices) so that it sets a
  crossover of 5 to 9.5 MHz. It no longer has to be balanced by design.
- The slow path is a symmetric pair with a mirror load (4/8 inputs, 4/16
  mirror). It balances only when CMS equals VCM, and its output TRIM
  integrates on a 16 by 16 um MIM capacitor until a PMOS source in parallel
  with the VCMC diode carries whatever current the fast pair and the loads
  disagree on (3 to 4.6 uA at the four corners).

Two things cost phase margin on the way and set the sizes. A 4/16 slow pair
loads CMS enough that the capacitive divider across the sense resistors no
longer matches the resistive one, which cost about 5 deg at ff_cold. The
fast path's gm sets the crossover, and halving it gained about 6 deg.

| Corner, 10 samples, gain 16 | Mean against the VCM pin | Sigma | Mean against 1.65 V |
|---|---|---|---|
| tt | 0.08 mV | 1.34 mV | 1.53 mV |
| ss_cold | 0.03 mV | 1.31 mV | 5.08 mV |
| ss_hot | -0.02 mV | 1.36 mV | 1.04 mV |
| ff_cold | 0.13 mV | 1.31 mV | 2.05 mV |

The old circuit gave a mean of 11.5 mV and a sigma of 7.9 mV at tt on the
same samples.

The difference between the two columns is not in the loop. The summing
nodes sit about 35 to 140 mV above VCM, and the bleed resistors carry that
difference into the VCM pin, which is driven through 1 kOhm in every bench.
At ss_cold this lifts the pin by 5 mV. It moves only with the summing-node
common mode, which tanlix_bias sets.
