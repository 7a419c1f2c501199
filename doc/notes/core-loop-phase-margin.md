# Local loop of the input stage short of phase margin

Each side of tanlix_core is a local loop from the replica gate through the
cascoded mirror to ERRP, then through the shunt XSHP and the level shifter
back to the replica gate. ERRP carries the dominant pole. The core_loop
testbench breaks the loop at the replica gate (RGP from SHP, RGN from SHN)
and measures it by Tian's method, one side at a time, with the shifter wells'
capacitance to substrate (135 fF a side) as an estimated load.

With a plain 2.9 pF MIM capacitor at ERRP the margin was 47.9 to 53.1 deg
over the four corners at gains 2 and 16, against the specification's 55 deg.
Without the well loads it read 51.8 deg at tt.

Cause: the mirror loads sit in triode (0.25 V of Vsd against 0.37 V of Vdsat
at ff_cold), so the mirror's diode node LOADP has only about 0.16 mS against
some 0.9 pF of gate capacitance. By hand this puts the pole of the mirror's
doublet near 27 MHz, right at the 19 to 32 MHz crossover, where the loop had
lost 37 to 42 deg beyond the dominant pole.

Fix: a zero in series with the capacitor. Six res_high_po units in parallel
(about 1 kOhm) sit between ERRP and the MIM capacitor, which places the zero
near 55 MHz at tt. Above the zero the loop gain stays between -8 and -12 dB
up to 300 MHz, so the loop crosses 0 dB once. In our runs outside signoff
at gain 2 the gain margin is at least 15.6 dB and the peak of 1/(1+T) at most
1.9 dB. The capacitor keeps its value, so the loop gain at the
harmonics of a 100 kHz signal, and with it the THD, is unchanged.

| Corner | Margin before, gain 2 / 16 | Margin after, gain 2 / 16 | Crossover after | Loop gain at 1 kHz |
|---|---|---|---|---|
| tt | 50.2 / 50.9 deg | 72.3 / 72.9 deg | 25.3 MHz | 55.7 dB |
| ss_cold | 51.2 / 51.7 deg | 84.3 / 84.6 deg | 36.9 MHz | 65.5 dB |
| ss_hot | 52.4 / 53.1 deg | 75.7 / 76.3 deg | 20.6 MHz | 58.5 dB |
| ff_cold | 47.9 / 48.6 deg | 69.7 / 70.2 deg | 33.9 MHz | 55.3 dB |

Both columns include the well loads and come from `signoff sim` of core_loop
at gains 2 and 16. The two sides read the same, since the runs have no
mismatch.

The bias redesign raises the shunt bias to about 51 uA and gives the mirror
loads 0.2 to 0.3 V more Vsd. We estimated its effect outside signoff, with
ideal sources in a copy of the testbench (6 uA more into each summing node,
12 uA more out of CR, VBPC 0.25 V lower at the cascodes). The loop gain at
1 kHz rises by 2 to 9 dB, the crossover moves up by 15 to 30 %, and the
margin at gain 2 reads 74.5 to 87.6 deg. With the new bias and the wider
loads and shunts in place, the signoff run gives 72.4 to 83.5 deg at the four
corners and gains 2 and 16.

## Rejected forms

- Three times the capacitor (8.7 pF, no resistor) gave 63.1 to 70.9 deg, but
  THD at gain 2 fell from -77.5 to -69.1 dBc at tt and from -72.8 to
  -64.4 dBc at ff_cold, because the loop gain at the harmonics fell by the
  same factor of three.
- Three units in parallel (about 2 kOhm) gave 88 to 97 deg, but above the
  zero the loop gain stayed within 4 dB of 0 dB from 70 to 200 MHz, and the
  gain margin at ss_cold was only 11.8 dB.

With the core drawn, the estimated well loads are gone: the extraction
gives 132 fF from SHP to VSSA, and the signoff run on the extracted core
gives pm_core_loop 68.9 to 79.6 deg.
