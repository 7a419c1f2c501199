# Tanlix datasheet

Tanlix is a differential programmable-gain front end on SKY130 that sits between the analog pins of a microcontroller and its SAR ADC. It runs from a 3.0 to 3.6 V analog supply on g5v0d10v5 devices over -40 to 85 C and drives the ADC's sampling capacitors directly. The gain is 2, 4, 8, 16 or 32 and is set by a ratio of resistor piece counts alone, so it needs no trim. The main figure is gain accuracy at gain 16 within 1 % before trim.

## How it works

The input stage turns the differential input into a current Vin/R through one res_high_po resistor R. A fully differential transimpedance stage (a two-stage Miller OTA with a switched feedback string) turns that current back into a voltage, so the gain is RL/R.

- Each side of the input stage is a local loop. An input device and a replica device share one source node, so both see the same Vsb. A shunt device at the bottom of R moves until the replica carries the input device's current, and a PMOS level shifter copies the replica's gate onto R. The voltage across R is then the input voltage with no 1/gm or body-effect term, and the current into the summing nodes (SUMP, SUMN) is the current through R.
- R and the feedback string are built from one half-length res_high_po piece. R is two pieces a side and each side of the string has 64, with taps after 4, 8, 16, 32 and 64 pieces. Each piece's head resistance is included, so RL/R stays an exact ratio of piece counts.
- A feedback capacitor runs from each output to each tap. Those of gains 2 to 16 stay connected; the gain-32 one (0.10 pF) closes on its own switch at gain 32 alone, because a capacitor above the selected tap still reaches the summing node through the idle pieces and would take bandwidth from the lower gains.
- A resistive-sensing common-mode loop holds OUTP and OUTN at VCM. Bleed resistors hold the summing nodes' common mode; they return to a unity-gain copy of VCM inside the common-mode block, not to the VCM pin, so the pin draws no current and VCM may come from a divider.
- IREF sets the currents that flow through transistors alone. Every current whose I R drop sets a headroom is a copy of the current of VCM across 22 pieces of the same resistor, so those drops hold over IREF and the resistor corner.
- A signed 6-bit current DAC at the summing nodes trims the offset in steps of about 0.5 mV, input referred, that track VCM and the resistor.
- tanlix_ctrl, a small synchronous block in the VDDD domain, turns the GAIN pins into the one-hot tap lines SEL[4:0], changes taps make-before-break and applies the TRIM code on the same clock as the gain.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.62 to 1.98 V | supply of tanlix_ctrl and of the level shifters' inputs |
| INP, INN | analog input | 1.65 V common mode | differential signal |
| OUTP, OUTN | analog output | 1.65 V common mode | differential output, to the ADC's sampling capacitors |
| VCM | analog input | 1.65 V | output common-mode reference; drives gates alone (within +/-100 nA), so a divider of up to 100 kOhm may set it |
| IREF | analog input | 20 uA into the pin | bias reference current |
| GAIN[2:0] | digital input | VDDD | gain code (table below), asynchronous to CLK |
| CLK | digital input | VDDD | clock of tanlix_ctrl |
| RST_N | digital input | VDDD | reset, active low, asynchronous to CLK, sets gain 2 and trim 0 |
| TRIM[5:0] | digital input | VDDD | offset-trim code, two's complement, -32 to +31 (Offset trim below), taken with GAIN |

Without tanlix_ctrl the analog block takes the tap lines SEL0 to SEL4 and the trim lines TRIM0 to TRIM5 directly at VDDD level. The function rows (function, function_typical) and the gain-change rows drive GAIN, CLK and RST_N through tanlix_ctrl, simulated in Icarus inside ngspice (d_cosim) with the bridges at the corner's VDDD and each tap line through 1 kOhm and 10 fF. The other benches drive SEL0 to SEL4 from static sources at VDDD.

## Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V | |
| VDDD | 1.62 | 1.8 | 1.98 | V | |
| Temperature | -40 | 27 | 85 | C | |
| IREF | 16 | 20 | 24 | uA | gain and THD rows are also run at 16 and 24 uA |
| VCM, input common mode | | 1.65 | | V | |
| VCM source resistance | 0 | 1 | 100 | kOhm | every bench at 1 kOhm; the VCM rows at 100 kOhm |
| Source resistance, each input | | 1 | | kOhm | every bench |
| Load, each output | | 2 | | pF | ADC sampling capacitor, every bench |
| Differential output swing | | | 1.6 | Vpp | largest swing the rows check (THD and saturation rows at gain 2, 0.8 Vpp in) |

Every row is judged at four corners. Resistors and capacitors follow the devices.

| Corner | Devices | VDDA | VDDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | typical |
| ss_cold | ss | 3.0 V | 1.62 V | -40 C | high |
| ss_hot | ss | 3.0 V | 1.62 V | 85 C | high |
| ff_cold | ff | 3.6 V | 1.98 V | -40 C | low |

## Gain setting

| GAIN[2:0] | SEL[4:0] | Gain | Tap closed on each side | RL over R, in pieces |
|---|---|---|---|---|
| 000 | 00001 | 2 | after 4 pieces | 8 / 4 |
| 001 | 00010 | 4 | after 8 pieces | 16 / 4 |
| 010 | 00100 | 8 | after 16 pieces | 32 / 4 |
| 011 | 01000 | 16 | after 32 pieces | 64 / 4 |
| 100 | 10000 | 32 | after 64 pieces | 128 / 4 |
| 101, 110, 111 | unchanged | unchanged | reserved: the present gain stays | |

In the analog block, every SEL line has its own level shifter. The gain-2 tap closes on SEL0, and also whenever SEL1 to SEL4 are all low, which covers VDDD being absent. If two SEL lines are high, both taps close and the lower gain wins, so the feedback loop stays closed.

tanlix_ctrl passes GAIN through a two-flop synchroniser and takes a new code once three clock edges running have seen it, so a pulse on GAIN shorter than two clocks is ignored. A reserved code (5 to 7) is filtered the same way and never taken, so the present gain stays. It then closes the new tap one clock before it opens the old one. Counted from the first edge that samples the new code, the new tap line rises on edge 5 and the old one falls on edge 6, so two taps are closed for one clock and never none, and the new gain is alone within 7 clocks (140 ns at 50 MHz). RST_N is synchronised over two clocks and goes through the same overlap to gain 2, because opening the taps at once would open the loop. Both gain changes and reset therefore need CLK running. While RST_N is held low, the same rule brings any power-up state of SEL to gain 2 within 6 clocks. doc/logic.md gives the sequence and the cases of the logic bench, which checks it (logic_bench and logic_reset below).

The gain-change transients change GAIN while a 100 kHz sine runs, with the logic clocked at 2 MHz: from gain 2 to 16 and back, and from gain 16 to 32 and then to 2. At every corner the settled gain is within 0.08 % of the new setting, at least one tap is closed at every instant of every change, and the largest drop across a force switch, which grows without bound while no tap is closed, is 10.3 mV in the first transient and 11.9 mV in the second (gain_change and gain_change_g32 rows below). The same change from 2 to 16 with the logic at 50 MHz, slow and cold with VDDD at 1.62 V, is recorded in the design review (section Runs outside CI).

## Offset trim

A signed 6-bit current DAC (tanlix_trim) adds a differential current at the summing nodes, which is the same as an offset at the input. Each code step moves the input-referred offset by the current of one unit times R/2. The unit is a copy of VCM over 22 pieces of R's resistor, divided by 300 in two mirrors, so the step is VCM/3300, about 0.5 mV, and tracks the resistor corner and temperature. Positive codes lower the offset.

| TRIM[5:0] | Code | Units into SUMP | Units into SUMN | Offset moved by |
|---|---|---|---|---|
| 011111 | +31 | 31 | 0 | -31 steps, about -15.8 mV |
| 000001 | +1 | 1 | 0 | -1 step |
| 000000 | 0 | 0 | 0 | nothing |
| 111111 | -1 | 31 | 32 | +1 step |
| 100000 | -32 | 0 | 32 | +32 steps, about +16.3 mV |

Every unit always runs, and a bit only steers its units between the summing node and VSSA, so code 0 injects neither current nor noise, and a code change starts no mirror. Bits 0 to 4 steer 1 to 16 units into SUMP and bit 5, the sign bit, steers 32 into SUMN. The TRIM lines have level shifters like the SEL lines, and with VDDD absent every bit reads 0. tanlix_ctrl takes GAIN and TRIM as one word, on the same clock, after three equal edges (doc/logic.md). Reset gives trim 0 with gain 2, and a reserved gain code keeps both the gain and the trim.

The OTA's own offset reaches the input divided by the gain, so one code cannot serve every gain (design review, finding 30). The microcontroller trims each gain that it uses, once, at 27 C and 3.3 V, and writes each gain with its own code:

1. Short the inputs to VCM (or drive both from the same source), select the gain and set code 0.
2. Read the output with the ADC and take the offset as the output over the gain.
3. Jump by the offset over 0.5 mV, rounded, while the reading improves.
4. Step one code at a time towards zero offset while the reading improves, and keep the best code.

This takes two to five readings at a gain. benches/trim_search.inc is the same procedure in ngspice's control language, and the offset_trimmed rows apply it to every mismatch sample at 27 C and 3.3 V on each corner's process and then read the residual at the corner's own supply and temperature in the same run.

![Input-referred offset against trim code at the four corners](trim_offset.png)

The curve is the trim_steps bench at gain 16 at the four corners without mismatch (`make plots`, on the circuit of commit 5111cce). Every step lies between 0.489 and 0.514 mV, and the ends reach 15.6 to 16.4 mV each way (trim_step and trim_range below). The step between -1 and 0, where the 32 units of bit 5 hand over to the 31 of bits 0 to 4, is the smallest at each corner, by about 3 %.

## Results

Every figure in this table comes from `signoff run signoff/tanlix.toml` of 2026-12-25 at commit 5111cce (in CI's `make test` on a clean clone), named in the Run column. The table is generated by doc/datasheet_table.py from that run's spec/values.csv, and is made again from a later run the same way:

```
python3 doc/datasheet_table.py build/signoff/tanlix/spec/values.csv --run 5111cce
```

"Typical at tt" is the figure at tt, and where a row runs at several settings it is the one nearest a limit, with its setting in parentheses. "Worst" is the figure nearest a limit over every corner and setting. Every analog row of that run simulated the whole circuit with the drawn core extracted by Magic (capacitance only) inside the schematic of the other blocks, with estimated loads on the wires between blocks. The View column calls this "extracted core", and signoff prints it as "met on the schematic" because those blocks are not drawn. The model rows compare the model, built from block simulations at each corner, with that circuit. The logic rows run the RTL in Icarus, and the flow rows time the routed tanlix_ctrl at the flow's own slow corner (ss, 100 C, 1.60 V) and fast corner (ff, -40 C, 1.95 V) with a 5 % derate, so they are printed at tt alone. Mismatch rows use fixed-seed samples.

| Row | Measures | Limit | Typical at tt | Worst | Worst at | View | Run |
|---|---|---|---|---|---|---|---|
| `gain_error_g16` | DC gain error at gain 16 before trim, on the extracted core | -1 to 1 % | 0.025959 % | 0.044035 % | ff_cold (gain 16) | extracted core | 5111cce |
| `gain_error_g16_mismatch` | the same gain error over fixed-seed mismatch samples at every corner, 3 sigma about the mean | -1 to 1 %, 3 sigma of 10 samples | 0.38817 % | 0.40882 % | ff_cold (gain 16) | extracted core | 5111cce |
| `thd_g2` | THD at gain 2, 0.8 Vpp differential input at 100 kHz | at most -60 dBc | -80.76 dBc | -78.32 dBc | ss_hot (gain 2) | extracted core | 5111cce |
| `thd_g2_stretch` | stretch goal for the same THD | at most -70 dBc (stretch) | -80.76 dBc | -78.32 dBc | ss_hot (gain 2) | extracted core | 5111cce |
| `noise_g16` | input-referred noise density at 100 kHz, source resistors excluded, from .noise | at most 60 nV/rtHz | 28.066 nV/rtHz | 31.793 nV/rtHz | ss_hot (gain 16) | extracted core | 5111cce |
| `noise_g16_stretch` | stretch goal for the same noise | at most 40 nV/rtHz (stretch) | 28.066 nV/rtHz | 31.793 nV/rtHz | ss_hot (gain 16) | extracted core | 5111cce |
| `bandwidth_g16` | -3 dB bandwidth at gain 16, on the extracted core | at least 2 MHz | 5.0268 MHz | 3.6868 MHz | ss_hot (gain 16) | extracted core | 5111cce |
| `offset` | input-referred offset before trim, 3 sigma about the mean over fixed-seed mismatch samples at every corner | -12 to 12 mV, 3 sigma of 30 samples | -7.1949 mV (gain 2) | -7.2822 mV | ss_hot (gain 2) | extracted core | 5111cce |
| `pm_differential` | phase margin of the differential loop at every gain setting | at least 55 deg | 72.981 deg (gain 16) | 70.761 deg | ff_cold (gain 16) | extracted core | 5111cce |
| `pm_common_mode` | phase margin of the common-mode feedback loop | at least 55 deg | 63.526 deg (gain 2) | 60.215 deg | ff_cold (gain 2) | extracted core | 5111cce |
| `pm_core_loop` | phase margin of the input stage's local loop, the worse of the two sides | at least 55 deg | 71.435 deg (gain 2) | 68.903 deg | ff_cold (gain 2) | extracted core | 5111cce |
| `power` | supply power at 3.3 V, typical | at most 5 mW | 3.5124 mW | 3.5124 mW | tt | extracted core | 5111cce |
| `function_typical` | whole circuit in transient: output amplitude against the selected gain | -2 to 2 % | -0.01491 % (gain 2) | -0.01491 % | tt (gain 2) | extracted core | 5111cce |
| `function` | whole circuit in transient at every corner | -2 to 2 % | -0.01491 % (gain 2) | -0.082414 % | ss_hot (gain 4) | extracted core | 5111cce |
| `startup` | output common mode against 1.65 V, 20 us after the later supply is up, with VDDD 20 us before or after VDDA | -25 to 25 mV | -0.046389 mV (vddd_delay_us 20) | -0.12699 mV | ss_hot (vddd_delay_us -20) | extracted core | 5111cce |
| `startup_gain` | gain at gain 16 from a small input step 20 us after the later supply is up, either supply first, so that a dead circuit fails | -5 to 5 % | 0.026083 % (vddd_delay_us -20) | 0.044132 % | ff_cold (vddd_delay_us -20) | extracted core | 5111cce |
| `no_latch` | differential output 10 us after a +1 V differential overload minus the same after a -1 V overload, inputs back at common mode, so offset cancels and a latch shows | -50 to 50 mV | 7.4905e-07 mV | 1.0253e-05 mV | ss_cold (gain 16) | extracted core | 5111cce |
| `no_latch_recovery_gain` | gain at gain 16 from a small input step 10 us after each overload, the worse of the two, so that a latched, dead or unbiased circuit fails | -5 to 5 % | 0.026068 % | 0.044198 % | ff_cold (gain 16) | extracted core | 5111cce |
| `no_latch_mismatch` | the same recovery over fixed-seed mismatch samples, every sample holding | -50 to 50 mV, every one of 10 samples | not run at tt | 1.7814e-05 mV | ff_cold (gain 16, sample 5) | extracted core | 5111cce |
| `model_agreement` | gain at gain 16 of the real-number model, built from block simulations, against the transistor circuit | -0.5 to 0.5 % | 0.0216 % | 0.0248 % | ss_hot | model | 5111cce |
| `logic_bench` | self-checking control-logic bench around the model | at most 0 | 0 | 0 | tt | RTL | 5111cce |
| `logic_reset` | outputs that are unknown after reset | at most 0 | 0 | 0 | tt | RTL | 5111cce |
| `flow_routing` | detailed-routing violations of the control logic | at most 0 | 0 | 0 | tt | routed logic | 5111cce |
| `flow_setup_slow` | worst setup slack at the slow corner with a 5% derate | at least 0 ns | 13.354 ns | 13.354 ns | tt | routed logic | 5111cce |
| `flow_hold_slow` | worst hold slack at the slow corner with a 5% derate | at least 0 ns | 1.096 ns | 1.096 ns | tt | routed logic | 5111cce |
| `flow_setup_fast` | worst setup slack at the fast corner with a 5% derate | at least 0 ns | 14.921 ns | 14.921 ns | tt | routed logic | 5111cce |
| `flow_hold_fast` | worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.1872 ns | 0.1872 ns | tt | routed logic | 5111cce |
| `core_transfer` | voltage across R over the differential input, so that body effect and the input devices' gds stay out of the gain | 0.99 to 1.01 | 1.0009 | 1.0009 | ff_cold (gain 16) | extracted core | 5111cce |
| `gain_error_g2_to_g8` | DC gain error at the other three gains, held to the gain-16 limit | -1 to 1 % | 0.041031 % (gain 4) | 0.055537 % | ff_cold (gain 4) | extracted core | 5111cce |
| `gain_error_g16_iref_low` | DC gain error at gain 16 with IREF at 16 uA, 20 % low | -1 to 1 % | 0.031008 % | 0.045734 % | ff_cold (gain 16) | extracted core | 5111cce |
| `gain_error_g16_iref_high` | DC gain error at gain 16 with IREF at 24 uA, 20 % high | -1 to 1 % | 0.019482 % | 0.041294 % | ff_cold (gain 16) | extracted core | 5111cce |
| `thd_g2_iref_low` | THD at gain 2 with IREF at 16 uA | at most -60 dBc | -78.41 dBc | -76.23 dBc | ss_hot (gain 2) | extracted core | 5111cce |
| `thd_g2_iref_high` | THD at gain 2 with IREF at 24 uA | at most -60 dBc | -82.27 dBc | -79.66 dBc | ss_hot (gain 2) | extracted core | 5111cce |
| `saturation_margin` | worst Vds - Vdsat over the devices on the signal path, at zero input and at both gain-2 full-scale peaks | at least 50 mV | 119.27 mV | 73.672 mV | ss_cold (gain 2) | extracted core | 5111cce |
| `gain_change` | gain after the logic changes it from 2 to 16 and back while a sine runs, the worse of the two settled gains | -2 to 2 % | -0.014233 % | -0.077889 % | ss_hot | extracted core | 5111cce |
| `gain_change_taps` | fewest feedback taps closed at any instant of either change, so the loop never opens | at least 1 | 1 | 1 | tt | extracted core | 5111cce |
| `gain_change_step` | largest drop across a force switch (SUM - SEN) at either change; with no tap closed it grows at i/C_SUM, 33 mV at tt with tap 2 decoded from the other lines alone | at most 20 mV | 8.8635 mV | 10.274 mV | ff_cold | extracted core | 5111cce |
| `pm_ota_booster` | phase margin of the regulated-cascode booster under the OTA's first-stage tail | at least 55 deg | 62.981 deg | 62.389 deg | ff_cold | extracted core | 5111cce |
| `pm_vref_loop` | phase margin of the loop that holds the reference string at VCM | at least 55 deg | 82.591 deg | 80.967 deg | ss_cold | extracted core | 5111cce |
| `model_gain_g16` | gain error at gain 16 of the real-number model, from its block parameters, so that a slip in a block that feeds them shows in the model | -1 to 1 % | 0.0478 % | 0.0625 % | ff_cold | model | 5111cce |
| `model_agreement_g32` | gain at gain 32 of the real-number model, built from block simulations, against the transistor circuit at the same corner | -0.5 to 0.5 % | -0.0148 % | -0.0177 % | ss_hot | model | 5111cce |
| `model_noise_g2` | input-referred density of the real-number model at gain 2, read from its own output over 10 to 500 kHz in Icarus, against the circuit's .noise at gain 2 | -10 to 10 % | -2.91 % | -3.02 % | ss_hot | model | 5111cce |
| `model_noise_g4` | input-referred density of the real-number model at gain 4, read from its own output over 10 to 500 kHz in Icarus, against the circuit's .noise at gain 4 | -10 to 10 % | -0.81 % | -1.05 % | ss_hot | model | 5111cce |
| `model_noise_g8` | input-referred density of the real-number model at gain 8, read from its own output over 10 to 500 kHz in Icarus, against the circuit's .noise at gain 8 | -10 to 10 % | -0.81 % | -1.08 % | ss_hot | model | 5111cce |
| `model_noise_g16` | input-referred density of the real-number model at gain 16, read from its own output over 10 to 500 kHz in Icarus, against the circuit's .noise at gain 16 | -10 to 10 % | -0.9 % | -1.05 % | ss_hot | model | 5111cce |
| `model_noise_g32` | input-referred density of the real-number model at gain 32, read from its own output over 10 to 500 kHz in Icarus, against the circuit's .noise at gain 32 | -10 to 10 % | -2.63 % | -2.72 % | ss_hot | model | 5111cce |
| `gain_error_g32` | DC gain error at gain 32 before trim, held to the gain-16 limit | -1 to 1 % | -0.0054844 % | -0.051259 % | ss_hot (gain 32) | extracted core | 5111cce |
| `gain_error_g32_mismatch` | the same gain error over fixed-seed mismatch samples at every corner, 3 sigma about the mean | -1 to 1 %, 3 sigma of 10 samples | 0.34007 % | -0.37789 % | ss_hot (gain 32) | extracted core | 5111cce |
| `bandwidth_g32` | -3 dB bandwidth at gain 32, with its own feedback capacitor switched in | at least 2 MHz | 5.1432 MHz | 3.8276 MHz | ss_hot (gain 32) | extracted core | 5111cce |
| `peaking` | largest closed-loop gain above the gain at 10 kHz, at every gain | at most 1 dB | 0.03406 dB (gain 32) | 0.03807 dB | ff_cold (gain 32) | extracted core | 5111cce |
| `noise_g32` | input-referred noise density at 100 kHz at gain 32, source resistors excluded, from .noise | at most 60 nV/rtHz | 27.745 nV/rtHz | 31.438 nV/rtHz | ss_hot (gain 32) | extracted core | 5111cce |
| `thd_g32` | THD at gain 32, 50 mVpp differential input at 100 kHz, so 1.6 Vpp out | at most -60 dBc | -106.49 dBc | -98.04 dBc | ss_hot (gain 32) | extracted core | 5111cce |
| `function_g32` | whole circuit in transient at gain 32, with tanlix_ctrl selecting the tap | -2 to 2 % | -0.0017313 % | -0.044788 % | ss_hot (gain 32) | extracted core | 5111cce |
| `gain_change_g32` | gain after the logic changes it from 16 to 32 and then to 2 while a sine runs, the worse of the two settled gains | -2 to 2 % | -0.014233 % | -0.077889 % | ss_hot | extracted core | 5111cce |
| `gain_change_g32_taps` | fewest feedback taps closed, tap 32 counted, at any instant of either change | at least 1 | 1 | 1 | tt | extracted core | 5111cce |
| `gain_change_g32_step` | largest drop across a force switch (SUM - SEN) at either change | at most 20 mV | 10.539 mV | 11.941 mV | ff_cold | extracted core | 5111cce |
| `pm_vcm_buffer` | phase margin of the unity-gain buffer that returns the summing-node bleeds to VCM | at least 55 deg | 68.99 deg (gain 32) | 67.562 deg | ff_cold (gain 32) | extracted core | 5111cce |
| `pm_common_mode_other_gains` | phase margin of the common-mode feedback loop at the gains the specification row leaves out | at least 55 deg | 63.651 deg (gain 4) | 60.373 deg | ff_cold (gain 4) | extracted core | 5111cce |
| `pm_differential_g32` | phase margin of the differential loop at gain 32 | at least 55 deg | 69.744 deg | 67.7 deg | ff_cold (gain 32) | extracted core | 5111cce |
| `startup_g2` | output common mode against 1.65 V after power-up at gain 2, the state tanlix_ctrl selects at reset, either supply first | -25 to 25 mV | -0.046387 mV (gain 2 vddd_delay_us -20) | -0.127 mV | ss_hot (gain 2 vddd_delay_us 20) | extracted core | 5111cce |
| `startup_gain_g2` | gain at gain 2 from a small input step after power-up, either supply first, so that a dead circuit fails | -5 to 5 % | 0.032787 % (gain 2 vddd_delay_us 20) | 0.048317 % | ff_cold (gain 2 vddd_delay_us 20) | extracted core | 5111cce |
| `no_latch_g2` | differential output after a +1 V overload minus the same after a -1 V overload, at gain 2 | -50 to 50 mV | 3.1128e-08 mV | -1.2693e-07 mV | ff_cold (gain 2) | extracted core | 5111cce |
| `no_latch_recovery_gain_g2` | gain at gain 2 from a small input step after each overload, the worse of the two | -5 to 5 % | 0.032785 % | 0.048322 % | ff_cold (gain 2) | extracted core | 5111cce |
| `vcm_pin_current` | DC current into the VCM pin at zero input, so that a divider of up to 100 kOhm can drive it | -100 to 100 nA | -0 nA (gain 2) | -0 nA | tt (gain 2) | extracted core | 5111cce |
| `vcm_pin_current_high` | DC current into the VCM pin at the positive full-scale input | -100 to 100 nA | -0 nA (gain 2) | -0 nA | tt (gain 2) | extracted core | 5111cce |
| `vcm_pin_current_low` | DC current into the VCM pin at the negative full-scale input | -100 to 100 nA | -0 nA (gain 2) | -0 nA | tt (gain 2) | extracted core | 5111cce |
| `pm_vref_loop_vcm_divider` | phase margin of the VCM reference loop with VCM driven through 100 kOhm | at least 55 deg | 84.026 deg | 83.324 deg | ff_cold (rvcm 100000.0) | extracted core | 5111cce |
| `gain_error_g16_vcm_divider` | DC gain error at gain 16 with VCM driven through 100 kOhm | -1 to 1 % | 0.025959 % | 0.044035 % | ff_cold (gain 16 rvcm 100000.0) | extracted core | 5111cce |
| `trim_step` | every step of the offset between adjacent trim codes, input referred, over all 64 codes | 0.4 to 0.6 mV | 0.50876 mV | 0.51404 mV | ss_hot (gain 16) | extracted core | 5111cce |
| `trim_range` | offset moved by the trim from code 0 to code -32 and to code +31, each way, input referred | at least 12 mV | 15.748 mV | 15.644 mV | ss_cold (gain 16) | extracted core | 5111cce |
| `trim_monotonic` | steps between adjacent trim codes that do not lower the offset, over all 64 codes | at most 0 | 0 | 0 | tt (gain 16) | extracted core | 5111cce |
| `offset_trimmed` | input-referred offset at the corner's supply and temperature, with the code that the search found at 27 C and 3.3 V at the same gain, at each of the five gains, every fixed-seed mismatch sample | -1 to 1 mV, every one of 30 samples | 0.25889 mV (sample 1) | -0.4112 mV | ff_cold (sample 6) | extracted core | 5111cce |
| `offset_trimmed_target` | target for the same residual | -0.5 to 0.5 mV, every one of 30 samples (stretch) | 0.25889 mV (sample 1) | -0.4112 mV | ff_cold (sample 6) | extracted core | 5111cce |
| `trim_search_ok` | the search read a fresh offset below 100 mV at every step, at each of the five gains | at least 1, every one of 30 samples | 1 (sample 1) | 1 | tt (sample 1) | extracted core | 5111cce |
| `noise_g16_trim` | input-referred noise density at 100 kHz at gain 16 with the trim at its largest code, all 32 units of bit 5 on SUMN | at most 60 nV/rtHz | 28.761 nV/rtHz | 32.549 nV/rtHz | ss_hot (gain 16 trim -32) | extracted core | 5111cce |
| `gain_error_g16_trim` | DC gain error at gain 16 with the trim at its largest code | -1 to 1 % | 0.024019 % | 0.042381 % | ff_cold (gain 16 trim -32) | extracted core | 5111cce |
| `power_trim` | supply power at 3.3 V with every TRIM line high (code -1), so every level shifter draws | at most 5 mW | 3.5265 mW | 3.5265 mW | tt (trim -1) | extracted core | 5111cce |
| `model_trim_offset` | offset of the real-number model at trim codes +31 and -32 at gain 16, from the trim step of its blocks, against the transistor circuit's | -5 to 5 % | 0.185 % | 0.344 % | ss_cold | model | 5111cce |

Every row with a figure was met. The own rows (from core_transfer down) are the project's additions to the specification: the input stage's transfer, gain error at the other gains and at IREF 20 % off, THD at IREF 20 % off, the saturation margin of the signal path, the gain change through tanlix_ctrl, the margins of the inner loops (the OTA's tail booster, the VCM reference loop, the VCMB buffer), the model's own gain at gain 16 and its gain and noise against the circuit, the rows of the offset trim, the specification's second later mode (step, range, monotonicity, the residual after the search at all five gains over 30 samples, noise, gain error and power at the largest code, and the model's offset against the circuit's), and the rows of gain 32, which the specification names as a later mode: its gain error with and without mismatch, bandwidth, peaking at every gain, noise, THD, function, a gain change through it, and both loop margins. Start-up and overload have rows at gain 2, the state that reset selects, beside the specification's rows at gain 16, and the common-mode margin has a row at the gains that the specification's row leaves out.

The VCM pin's current reads 0 nA because the pin reaches only MOS gates, and the kit's models give no DC gate current (igcmod and igbmod are 0 in the g5v0d10v5 NMOS model, read for this figure); a real part adds its gate oxide's leakage, which this run does not show. Before the bleeds were moved to VCMB the same bench read -3154 to +929 nA (design review, finding 27), so the row can fail.

## Curves

The curves are drawn by doc/plots.py (`make plots`) from the benches of the rows, run at tt with `signoff sim signoff/tanlix.toml BENCH --corner tt --samples 0` on 2026-12-24 at commit abb2898 with only the documents changed since, on the same extracted core. Where the run above has the same figure at tt, the two are equal.

![Closed-loop response at the five gains](closed_loop_response.png)

At tt the closed-loop response is within 0.11 dB of its gain at 10 kHz up to 500 kHz at every gain. At tt the -3 dB bandwidth is 4.65, 3.59, 3.49, 5.02 and 5.14 MHz at gains 2, 4, 8, 16 and 32, with no peaking at gains 2 to 16 and 0.03 dB at gain 32 (ac bench).

![Differential loop gain at gains 2, 16 and 32](loop_gain.png)

The differential loop crosses over at 21.8 MHz with 76.9 deg of margin at gain 2, at 7.3 MHz with 73.0 deg at gain 16 and at 4.5 MHz with 69.8 deg at gain 32 (dm_loop bench, Tian's method at the OTA inputs, swept from 1 Hz: the phase starts at 0 deg, so the loop is negative at DC).

![Output spectrum at gain 2](thd_spectrum_g2.png)

At gain 2 with 0.8 Vpp at 100 kHz, the third harmonic dominates and THD is -80.8 dBc (thd bench, four periods after 20 us of settling). Even harmonics stay below -120 dBc, as expected of a fully differential circuit.

![Input-referred noise density at gain 16](noise_density_g16.png)

The input-referred noise at gain 16 is 28.1 nV/rtHz at 100 kHz, where the row judges it. Flicker noise dominates below a few tens of kHz: the density is 145 nV/rtHz at 1 kHz, 55.5 nV/rtHz at 10 kHz and 22.2 nV/rtHz at 1 MHz (noise_spectrum, the noise bench's circuit swept from 100 Hz to 10 MHz). Note that a design that filters or averages below 10 kHz will see more than the 100 kHz figure suggests.

![Gain error and VCM reference margin against the VCM source resistance](vcm_source.png)

VCM may come from a divider. With VCM driven through 1 kOhm to 1 MOhm at tt, the gain error at gain 16 stays at 0.026 % and the phase margin of the VCM reference loop rises from 82.6 to 89.1 deg (dc and bias_loop benches, --at rvcm). The pin reaches only gates, so the source's resistance carries no current. The rows judge 100 kOhm, the largest source resistance that this datasheet states, at every corner.

## Start-up and overload

Either supply may come first. The start-up rows ramp VDDA and VDDD 20 us apart in either order. 20 us after the later supply, the output common mode is within 0.13 mV of 1.65 V and a small input step sees the selected gain within 0.044 % at gain 16 and within 0.049 % at gain 2, the state that reset selects, at every corner (startup and startup_gain, startup_g2 and startup_gain_g2 above). With IREF at 0 both gain-2 start-up rows fail (a run on a scratch copy, design review, finding 26), so they judge a circuit that has started and not only a quiet one. With VDDA up and VDDD absent the macro runs at gain 2. The design review (section Runs outside CI) records the same start-up with VDDD at 1.62 V and VDDA at 3.6 V at -40 C on an earlier commit: 1.82 mV and 0.044 %.

An overload of +1 V or -1 V differential for 10 us leaves no trace at gain 16 or gain 2. 10 us after the input returns to common mode, the outputs after the two overloads agree within 1.0e-5 mV, and a 10 mV step then sees the gain within 0.049 % (no_latch rows above). The outputs also agree within 1.8e-5 mV over 10 mismatch samples at ff_cold. The design review (section Runs outside CI) records a slow ramp at ff_cold to -1.2 V, +1.2 V and back with 0.74 mV of output hysteresis at gain 16 and no latch.

## Layout

The core (tanlix_core: input and replica devices, cascodes, shunts, level shifters and the pieces of R and the feeds) is drawn, common-centroid, with both sides interleaved about one centre and dummies at every row end. It measures 87.5 by 220.5 um, and `signoff run signoff/core.toml` gives an area of 19,292 um2 (tanlix_core.area_um2, on 2026-12-24), zero DRC errors in Magic and the PDK's KLayout deck, and an LVS match. The kit's rules diff/tap.22 and hvntm.3 (the enclosure of the diffusions by the high-voltage marker and the tip implant), which neither deck reports, are measured by `make markers`, with no place under either on 2026-12-26.

![Drawn core](core_layout.png)

tanlix_ctrl is placed and routed by the stock OpenROAD flow on sky130hd in an 80 by 80 um die, with no routing violation (flow rows above); its GDS is not merged with the analog blocks. The mirror loads and compensation of each side (tanlix_core_load), the bias, the OTA, the common-mode loop, the feedback array with its 64 pieces a side and the trim DAC are not drawn. Their size is not known yet. The wire loads between blocks in the simulated circuit are estimated for a 300 by 200 um floorplan.

## What is not met, and what is open

The specification asks for a particular input stage: each input device split in two, a cross-coupled pair fed from the halves whose negative gm cancels the finite gm, and diode-connected devices for body-effect compensation. We did not build that form. We simulated three forms of it, reconstructed from the text of the Calvo letter ("Highly-accurate low-voltage source-degenerated-based V-I converter using positive feedback", section "V-I converter architecture"), at the four corners (neutraliser_forms bench, design review section "The specified input stage, three recorded attempts"):

- The direct form delivers at best 0.955 to 1.027 of the current of R, which would leave up to 4.5 % of gain error at gain 16 against the 1 % row.
- Crossing the halves to the other side, as the letter's text describes, delivers only a third of the current of R.
- A folded cross-quad puts the input across R within 1.1 %, but delivers 7 to 18 % too much current and latches at large inputs with the ratios of the text (757 to 1040 mV of hysteresis).

The reason is that R between the input devices' source nodes keeps the body effect in the gain, and a neutraliser cancels only the 1/gm terms. The built input stage keeps the letter's shared-source body compensation and replaces the neutraliser by the replica loop, whose accuracy rests on loop gain. This departure stays on the pending list as core_neutraliser_form until the specification is changed or a specified form meets the rows.

Every block other than the core is still a schematic, so no row is yet judged on a fully extracted circuit, and the size of the whole macro is not known.

`signoff run signoff/tanlix.toml` ends SIGNOFF PASS in the run above. The input stage's departure from the specified form stays on the pending list with its three recorded attempts and their figures.
