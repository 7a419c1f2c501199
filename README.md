# Tanlix

Tanlix is a differential programmable-gain front end on SKY130 that sits between the analog pins of a microcontroller and its SAR ADC. It runs from 3.0 to 3.6 V on g5v0d10v5 devices over -40 to 85 C. The input stage turns the differential input into a current Vin/R through one res_high_po resistor R, and a fully differential transimpedance stage turns it back into a voltage across a switched res_high_po string, so the gain is RL/R (2, 4, 8 or 16, chosen by static pins) and is set by a resistor ratio alone. The main figure is untrimmed gain accuracy of 1 % at gain 16.

```
            +---------------------------+  Vin/R   +------------------------------+
 INP ------>| tanlix_core               |--------->| tanlix_ota  two-stage Miller |----> OUTP
 INN ------>| input + replica per side, |--------->| tanlix_rl_array  R..8R taps, |----> OUTN
            | local loop, shunt, R      | SUMP/SUMN|   force and sense switches   |  2 pF each
            +-----^-------------^-------+          +-----^-----------------^------+
                  | tails, CR   | drain sources          |                 |
 IREF ------> tanlix_bias ------+------------------------+          tanlix_cmfb <---- VCM
 SEL[3:0] (VDDD level) ------------------------> level shifters in tanlix_rl_array
```

Each side of the input stage is a local loop. The input device and a replica device share one source node, so both see the same Vsb and the body effect drops out of their difference. A cascoded PMOS mirror compares their currents, and a shunt device moves the bottom of R until the replica carries the input device's current. The replica's gate then follows the input, a PMOS level shifter copies it onto R, and the shunt device is the only path from the summing node into the side, so the current at SUMP and SUMN is exactly the current through R. Cascode gates ride a feed resistor above the replica gate, so the input devices' Vds carries no signal.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | level-shifter inputs |
| INP, INN | input | 1.65 V common mode | signal |
| OUTP, OUTN | output | 1.65 V common mode | to the ADC sampling capacitors |
| VCM | input | 1.65 V | common-mode reference |
| IREF | input | 20 uA into the pin | bias reference |
| SEL0 to SEL3 | input | VDDD, one-hot | gain 2, 4, 8, 16; the gain-2 tap closes when none is high or VDDD is absent |

## Results

Every figure below comes from `signoff run signoff/tanlix.toml` on 2026-12-24, on the schematic netlist (view: schematic, with estimated wire loads), and is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C) unless a corner is named. Mismatch rows use fixed-seed samples. The core is not drawn yet, so the rows that the specification holds on the extracted core are met on the schematic only.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gain_error_g16 | within 1 % | 0.034 % | ss_cold | -0.014 to 0.034 % |
| gain_error_g16_mismatch | within 1 % (3 sigma) | -0.44 % | ss_hot, 10 samples | -0.44 to 0.39 % |
| thd_g2 | at most -60 dBc | -67.5 dBc | ss_hot | -80.9 to -67.5 dBc |
| thd_g2_stretch | at most -70 dBc | -67.5 dBc, missed | ss_hot | |
| noise_g16 (and stretch) | at most 60 (40) nV/rtHz | 31.4 nV/rtHz | ss_hot | 23.3 to 31.4 nV/rtHz |
| bandwidth_g16 | at least 2 MHz | 3.47 MHz | ss_hot | 3.47 to 6.80 MHz |
| offset | within 12 mV (3 sigma) | 7.26 mV | ss_hot, gain 2, 30 samples | -6.48 to 7.26 mV |
| pm_differential | at least 55 deg | 75.2 deg | ff_cold, gain 8 | 75.2 to 84.4 deg |
| pm_common_mode | at least 55 deg | 58.5 deg | ff_cold, gain 2 | 58.5 to 68.6 deg |
| power | at most 5 mW | 2.94 mW | tt | |
| function_typical | within 2 % | -0.043 % | tt, gain 2 | -0.043 to -0.039 % |
| function | within 2 % | -0.073 % | ss_hot, gain 8 | -0.073 to 0.003 % |
| startup | within 25 mV | 15.97 mV | ss_cold | 10.4 to 16.0 mV |
| startup_gain | within 5 % | 0.034 % | ss_cold | -0.013 to 0.034 % |
| no_latch | within 50 mV | 1.1e-5 mV | ff_cold | |
| no_latch_mismatch | within 50 mV | -1.3e-5 mV | ff_cold, 10 samples | |
| core_transfer (own row) | 0.99 to 1.01 | 1.00100 | ss_cold | 1.00056 to 1.00100 |
| model_agreement, logic_bench, logic_reset, flow_* | | not measured | | listed in signoff/pending |

The stretch THD row is missed at ss_hot (see doc/notes/thd-stretch-ss-hot.md). The planted fault (tests/faults/shunt_gates_swapped.patch) is caught by gain_error_g16 in the same run.

## Using it

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every row against the locked table), ngspice 45, make and Python 3.11 or later. The SKY130 kit must be at $PDK_ROOT.

```
make          # whole circuit in transient at tt, printing the gain at each setting
make test     # what CI runs: unit tests, signoff run on every configuration, signoff/pending
```

`signoff run` ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is not a pass, and CI prints that list after the run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level tanlix.sp |
| benches/ | one plain ngspice deck a figure, the shared drive and load (drive.inc), and thd.py |
| signoff/ | the locked table (a copy, never edited), the configuration and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the design review and the notes on design failures |
