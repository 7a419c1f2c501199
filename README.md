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

The specification asks for a positive-feedback gm neutraliser with body-effect compensation diodes in the input stage. That form is not built. Three forms of it, reconstructed from the Calvo letter's text, were simulated at the four corners (doc/design_review.rst): the best delivers 0.955 to 1.027 of the current of R, against the 1 % that the gain row needs, and the exact-in-principle cross-quad latches at large inputs. The replica loop keeps the letter's shared-source body compensation and replaces the neutraliser by loop gain. The departure stays listed in signoff/pending as core_neutraliser_form.

The bias has two references. IREF sets the currents that flow through transistors alone (tails, OTA and CMFB bias). An amplifier holds VCM across eleven res_high_po units, and every current whose I R drop sets a headroom (the shunt bias through R/2, the centre-tap sink, the level-shift feeds, the OTA tail booster's gate) is a copy of that current, so those drops hold over IREF and the resistor corner.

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

Every figure below comes from `signoff run signoff/tanlix.toml` on 2026-12-24, on the schematic netlist (view: schematic, with estimated wire and well loads), and is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C) unless a corner is named. Mismatch rows use fixed-seed samples. The core is not drawn yet, so the rows that the specification holds on the extracted core are met on the schematic only.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| gain_error_g16 | within 1 % | 0.045 % | ff_cold | -0.008 to 0.045 % |
| gain_error_g16_mismatch | within 1 % (3 sigma) | -0.63 % | ss_hot, 10 samples | -0.63 to 0.58 % |
| thd_g2 (and stretch) | at most -60 (-70) dBc | -78.4 dBc | ss_hot | -84.3 to -78.4 dBc |
| noise_g16 (and stretch) | at most 60 (40) nV/rtHz | 31.6 nV/rtHz | ss_hot | 23.7 to 31.6 nV/rtHz |
| bandwidth_g16 | at least 2 MHz | 3.56 MHz | ss_hot | 3.56 to 7.00 MHz |
| offset | within 12 mV (3 sigma) | 6.35 mV | ss_hot, gain 2, 30 samples | -6.10 to 6.35 mV |
| pm_differential | at least 55 deg | 72.6 deg | ff_cold, gain 16 | 72.6 to 82.7 deg |
| pm_common_mode | at least 55 deg | 60.8 deg | ff_cold, gain 2 | 60.8 to 67.9 deg |
| pm_core_loop | at least 55 deg | 72.4 deg | ff_cold, gain 2 | 72.4 to 83.5 deg |
| power | at most 5 mW | 3.32 mW | tt | |
| function_typical | within 2 % | -0.009 % | tt, gain 2 | -0.009 to -0.003 % |
| function | within 2 % | -0.071 % | ss_hot, gain 4 | -0.071 to 0.031 % |
| startup | within 25 mV | 2.70 mV | ss_cold | -0.84 to 2.70 mV |
| startup_gain | within 5 % | 0.045 % | ff_cold | -0.008 to 0.045 % |
| no_latch | within 50 mV | 1.6e-5 mV | ff_cold | |
| no_latch_mismatch | within 50 mV | -1.5e-5 mV | ff_cold, 10 samples | |
| no_latch_recovery_gain | within 5 % | 0.046 % | ff_cold | -0.008 to 0.046 % |
| core_transfer (own row) | 0.99 to 1.01 | 1.0009 | ff_cold | 1.0007 to 1.0009 |
| gain_error_g2_to_g8 (own row) | within 1 % | 0.055 % | ff_cold, gain 4 | 0.002 to 0.055 % |
| gain_error_g16_iref_low, _high (own rows) | within 1 % | 0.046 % | ff_cold, IREF 16 uA | -0.021 to 0.046 % |
| thd_g2_iref_low, _high (own rows) | at most -60 dBc | -76.3 dBc | ss_hot, IREF 16 uA | -86.0 to -76.3 dBc |
| saturation_margin (own row) | at least 50 mV | 72 mV | ss_cold | 72 to 109 mV |
| pm_ota_booster (own row) | at least 55 deg | 62.7 deg | ff_cold | 62.7 to 65.4 deg |
| pm_vref_loop (own row) | at least 55 deg | 80.1 deg | ss_cold | 80.1 to 83.2 deg |
| model_agreement, logic_bench, logic_reset, flow_* | | not measured | | listed in signoff/pending |

Both planted faults are caught in the same run: the shunt gates swapped between the sides (tests/faults/shunt_gates_swapped.patch) fails gain_error_g16, and the IREF reference's lower device with its gate on its own drain (tests/faults/iref_diode_gate.patch) fails no_latch_recovery_gain. The runs outside CI (crossing corners, start-up with VDDD at 1.62 V, the sweep to +/-1.2 V and back, noise with wider switches) and the three forms of the specified input stage are recorded in doc/design_review.rst.

## Using it

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every row against the locked table), ngspice 45, make and Python 3.11 or later. The SKY130 kit must be at $PDK_ROOT.

```
make            # whole circuit in transient at tt, printing the gain at each setting
make test       # what CI runs: unit tests, signoff run on every configuration, signoff/pending
make crossings  # runs outside CI, recorded in doc/design_review.rst
```

`signoff run` ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is not a pass, and CI prints that list after the run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level tanlix.sp |
| benches/ | one plain ngspice deck a figure, the shared drive and load (drive.inc), and thd.py |
| runs/ | the corners and benches of the runs outside CI |
| signoff/ | the locked table (a copy, never edited), the configuration and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the design review and the notes on design failures |
