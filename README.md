# Tanlix

Tanlix is a differential programmable-gain front end on SKY130 that sits between the analog pins of a microcontroller and its SAR ADC. It runs from 3.0 to 3.6 V on g5v0d10v5 devices over -40 to 85 C. The input stage turns the differential input into a current Vin/R through a res_high_po resistor R, and a fully differential transimpedance stage turns it back into a voltage across a switched res_high_po string, so the gain is RL/R (2, 4, 8, 16 or 32, chosen by static pins) and is set by a resistor ratio alone. The main figure is untrimmed gain accuracy of 1 % at gain 16.

```
            +---------------------------+  Vin/R   +------------------------------+
 INP ------>| tanlix_core               |--------->| tanlix_ota  two-stage Miller |----> OUTP
 INN ------>| input + replica per side, |--------->| tanlix_rl_array R..16R taps, |----> OUTN
            | local loop, shunt, R      | SUMP/SUMN|   force and sense switches   |  2 pF each
            +-----^-------------^-------+          +-----^-----------------^------+
                  | tails, CR   | drain sources          |                 |
 IREF ------> tanlix_bias ------+------------------------+          tanlix_cmfb <---- VCM
 GAIN[2:0], CLK, RST_N --> tanlix_ctrl (VDDD) --SEL[4:0]--> level shifters in tanlix_rl_array
```

Each side of the input stage is a local loop. The input device and a replica device share one source node, so both see the same Vsb and the body effect drops out of their difference. A cascoded PMOS mirror compares their currents, and a shunt device moves the bottom of R until the replica carries the input device's current. The replica's gate then follows the input, a PMOS level shifter copies it onto R, and the shunt device is the only path from the summing node into the side, so the current at SUMP and SUMN is exactly the current through R. Cascode gates ride a feed resistor above the replica gate, so the input devices' Vds carries no signal.

The specification asks for a positive-feedback gm neutraliser with body-effect compensation diodes in the input stage. That form is not built. Three forms of it, reconstructed from the Calvo letter's text, were simulated at the four corners (doc/design_review.rst): the best delivers 0.955 to 1.027 of the current of R, against the 1 % that the gain row needs, and the exact-in-principle cross-quad latches at large inputs. The replica loop keeps the letter's shared-source body compensation and replaces the neutraliser by loop gain. The departure stays listed in signoff/pending as core_neutraliser_form.

The bias has two references. IREF sets the currents that flow through transistors alone (tails, OTA and CMFB bias). An amplifier holds VCM across 22 res_high_po pieces, the same piece as R, and every current whose I R drop sets a headroom (the shunt bias through R/2, the centre-tap sink, the level-shift feeds, the OTA tail booster's gate) is a copy of that current, so those drops hold over IREF and the resistor corner.

The common-mode loop (tanlix_cmfb) senses the outputs through resistors and holds them at VCM. The string's bleed resistors, which hold the summing nodes' common mode, return to VCMB, a unity-gain copy of VCM made by a small two-stage amplifier inside tanlix_cmfb, and not to the VCM pin. The pin therefore drives gates alone, and VCM may come from a divider: the rows hold the pin's current within +/-100 nA and run the VCM reference loop and the gain at gain 16 with VCM through 100 kOhm. With the bleeds on the pin, as first built, their current through the source's resistance moved every VCM-referenced bias and made the common-mode loop positive at DC at gain 2 (doc/design_review.rst, findings 26 and 27).

The core's matched devices are drawn (layout/core.py, doc/core_layout.png): input and replica devices, cascodes, shunts, level shifters and the pieces of R and the feeds, each kind interleaved between the sides about one common centre with dummies at the row ends. R and the feedback string are built from one half-length res_high_po piece, so RL/R is a ratio of piece counts with each piece's head included, and the level shifters sense R's end heads by their own wires (Kelvin). The mirror loads and compensation of each side (tanlix_core_load) and the other blocks are not drawn yet.

Gain 32 is the first of the specification's later modes. Each side of the string has 64 pieces with taps after 4, 8, 16, 32 and 64, and a feedback capacitor from the output to each tap. Those of gains 2 to 16 stay connected. The gain-32 one (0.10 pF) closes on its own switch at gain 32 alone, because a capacitor above the selected tap still reaches the summing node through the idle pieces and would take bandwidth from the lower gains (finding 31). Gain 32 has its own rows at every corner beside the locked ones. The offset trim, the second later mode, is not built yet and is listed in signoff/pending.

tanlix_ctrl (rtl/tanlix_ctrl.sv) turns the GAIN pins into the tap lines: codes 0 to 4 select gains 2 to 32, and codes 5 to 7 keep the present gain. It synchronises GAIN, takes a code once three clock edges running have seen it, closes the new tap one clock before it opens the old one, also to and from gain 2, and resets to gain 2 through the same overlap, so the loop is never open (doc/logic.md). It goes through the stock OpenROAD flow on sky130hd (flow/). The analog benches that judge the function run it inside ngspice through d_cosim, clocked at 2 MHz with the bridges at the corner's VDDD.

model/tanlix_model.sv is a real-number SystemVerilog model for chip simulations: gain code, two-pole bandwidth, a seeded input noise floor with one density for each gain and an offset, with parameters that the model bench takes from simulations of the blocks at the same corner (doc/model.md). doc/datasheet.md is the datasheet.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | level-shifter inputs |
| INP, INN | input | 1.65 V common mode | signal |
| OUTP, OUTN | output | 1.65 V common mode | to the ADC sampling capacitors |
| VCM | input | 1.65 V, from a source of up to 100 kOhm | common-mode reference; drives gates alone, so a divider may set it |
| IREF | input | 20 uA into the pin | bias reference |
| GAIN[2:0] | input | VDDD | gain code 0 to 4 for gain 2, 4, 8, 16, 32; codes 5 to 7 keep the present gain; asynchronous to CLK |
| CLK | input | VDDD | tanlix_ctrl's clock, up to 50 MHz |
| RST_N | input | VDDD | reset, active low, asynchronous to CLK; selects gain 2 through the same overlap as a change |
| SEL0 to SEL4 | input | VDDD | the tap lines without tanlix_ctrl, gain 2, 4, 8, 16, 32; the gain-2 tap closes on SEL0, when no other line is high or when VDDD is absent, and with two lines high the lower gain wins |

## Results

Every figure below comes from `signoff run signoff/tanlix.toml` on 2026-12-24 at commit abb2898, in `make test` of `.ci/run` on a clean clone with an empty HOME (16.5 minutes for the whole of CI on 8 cores), and is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C) unless a corner is named. Every bench simulates the whole circuit, so every row's view is the drawn core extracted by Magic (capacitance only) inside the schematic of the other blocks, with estimated loads on the wires between blocks. signoff prints these rows as "met on the schematic", because the blocks other than the core are still schematic. The model rows compare the model with that circuit, and the logic and flow rows run once, with no analog corner. Mismatch rows use fixed-seed samples. The run ends SIGNOFF PASS. signoff/pending lists the specification's input stage, which is not built in the form that the specification names (core_neutraliser_form), and the offset trim with its rows and planted fault, which are not built yet (tanlix_trim, trim_step, trim_range, trim_monotonic, offset_trimmed, trim_unit_wrong_side).

The specification's rows and the project's own rows on the same circuit:

| Row | Limit | Worst | Where | Range over corners | View |
|---|---|---|---|---|---|
| gain_error_g16 | within 1 % | 0.044 % | ff_cold | -0.008 to 0.044 % | extracted core |
| gain_error_g16_mismatch | within 1 % (3 sigma) | 0.42 % | ff_cold, 10 samples | -0.34 to 0.42 % | extracted core |
| thd_g2 (and stretch) | at most -60 (-70) dBc | -78.3 dBc | ss_hot | -84.2 to -78.3 dBc | extracted core |
| noise_g16 (and stretch) | at most 60 (40) nV/rtHz | 31.8 nV/rtHz | ss_hot | 23.9 to 31.8 nV/rtHz | extracted core |
| bandwidth_g16 | at least 2 MHz | 3.68 MHz | ss_hot | 3.68 to 7.20 MHz | extracted core |
| offset | within 12 mV (3 sigma) | -7.85 mV | ss_hot, gain 2, 30 samples | -7.85 to 7.68 mV | extracted core |
| pm_differential | at least 55 deg | 70.8 deg | ff_cold, gain 16 | 70.8 to 82.1 deg | extracted core |
| pm_common_mode | at least 55 deg | 60.2 deg | ff_cold, gain 2 | 60.2 to 67.7 deg | extracted core |
| pm_core_loop | at least 55 deg | 68.9 deg | ff_cold, gain 2 | 68.9 to 79.5 deg | extracted core |
| power | at most 5 mW | 3.48 mW | tt | | extracted core |
| function_typical | within 2 % | -0.015 % | tt, gain 2 | -0.015 to 0.003 % | extracted core |
| function | within 2 % | -0.082 % | ss_hot, gain 4 | -0.082 to 0.032 % | extracted core |
| startup | within 25 mV | -0.127 mV | ss_hot | -0.127 to 0.006 mV | extracted core |
| startup_gain | within 5 % | 0.044 % | ff_cold | -0.007 to 0.044 % | extracted core |
| no_latch | within 50 mV | 1.1e-5 mV | tt | | extracted core |
| no_latch_mismatch | within 50 mV | 2.7e-5 mV | ff_cold, 10 samples | | extracted core |
| no_latch_recovery_gain | within 5 % | 0.044 % | ff_cold | -0.008 to 0.044 % | extracted core |
| core_transfer (own row) | 0.99 to 1.01 | 1.0009 | ff_cold | 1.0007 to 1.0009 | extracted core |
| gain_error_g2_to_g8 (own row) | within 1 % | 0.056 % | ff_cold, gain 4 | 0.004 to 0.056 % | extracted core |
| gain_error_g16_iref_low, _high (own rows) | within 1 % | 0.046 % | ff_cold, IREF 16 uA | -0.021 to 0.046 % | extracted core |
| thd_g2_iref_low, _high (own rows) | at most -60 dBc | -76.2 dBc | ss_hot, IREF 16 uA | -85.9 to -76.2 dBc | extracted core |
| saturation_margin (own row) | at least 50 mV | 74 mV | ss_cold | 74 to 119 mV | extracted core |
| pm_ota_booster (own row) | at least 55 deg | 62.4 deg | ff_cold | 62.4 to 65.0 deg | extracted core |
| pm_vref_loop (own row) | at least 55 deg | 81.0 deg | ss_cold | 81.0 to 83.4 deg | extracted core |
| model_agreement | within 0.5 % | 0.025 % | ss_hot | 0.019 to 0.025 % | model against the extracted core |
| logic_bench | 0 failures | 0 | | | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus |
| flow_routing | 0 violations | 0 | | | routed tanlix_ctrl |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 13.51 ns, 1.19 ns | ss 100 C 1.60 V, 5 % derate | | routed tanlix_ctrl |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 15.00 ns, 0.200 ns | ff -40 C 1.95 V, 5 % derate | | routed tanlix_ctrl |
| gain_change (own row) | within 2 % | -0.078 % | ss_hot | -0.078 to 0.032 % | extracted core |
| gain_change_taps (own row) | at least 1 tap | 1 | | 1 at every corner | extracted core |
| gain_change_step (own row) | at most 20 mV | 10.1 mV | ff_cold | 6.5 to 10.1 mV | extracted core |
| model_gain_g16 (own row) | within 1 % | 0.063 % | ff_cold | 0.017 to 0.063 % | model |

The own rows of gain 32, of the VCM pin and of the loops and power-up state that findings 26 to 28 asked for, in the same run:

| Row | Limit | Worst | Where | Range over corners | View |
|---|---|---|---|---|---|
| gain_error_g32 | within 1 % | -0.051 % | ss_hot | -0.051 to 0.019 % | extracted core |
| gain_error_g32_mismatch | within 1 % (3 sigma) | 0.37 % | ff_cold, 10 samples | -0.37 to 0.37 % | extracted core |
| bandwidth_g32 | at least 2 MHz | 3.83 MHz | ss_hot | 3.83 to 7.28 MHz | extracted core |
| peaking, gains 2 to 32 | at most 1 dB | 0.036 dB | ff_cold, gain 32 | 0 to 0.036 dB | extracted core |
| pm_differential_g32 | at least 55 deg | 67.8 deg | ff_cold | 67.8 to 73.3 deg | extracted core |
| pm_common_mode_other_gains, gains 4, 8, 32 | at least 55 deg | 60.4 deg | ff_cold, gain 4 | 60.4 to 67.7 deg | extracted core |
| noise_g32 | at most 60 nV/rtHz | 31.4 nV/rtHz | ss_hot | 23.6 to 31.4 nV/rtHz | extracted core |
| thd_g32, 50 mVpp in | at most -60 dBc | -98.0 dBc | ss_hot | -114.7 to -98.0 dBc | extracted core |
| function_g32 | within 2 % | -0.045 % | ss_hot | -0.045 to 0.021 % | extracted core |
| gain_change_g32, 16 to 32 to 2 | within 2 % | -0.078 % | ss_hot | -0.078 to 0.024 % | extracted core |
| gain_change_g32_taps | at least 1 tap | 1 | | 1 at every corner | extracted core |
| gain_change_g32_step | at most 20 mV | 11.7 mV | ff_cold | 8.7 to 11.7 mV | extracted core |
| model_agreement_g32 | within 0.5 % | -0.018 % | ss_hot | -0.018 to -0.012 % | model against the extracted core |
| model_noise_g2 to model_noise_g32 | within 10 % | -3.02 % | ss_hot, gain 2 | -3.02 to -0.63 % | model against the extracted core |
| startup_g2 | within 25 mV | -0.127 mV | ss_hot | -0.127 to 0.006 mV | extracted core |
| startup_gain_g2 | within 5 % | 0.048 % | ff_cold | 0.005 to 0.048 % | extracted core |
| no_latch_g2 | within 50 mV | -2.3e-7 mV | ff_cold | | extracted core |
| no_latch_recovery_gain_g2 | within 5 % | 0.048 % | ff_cold | 0.005 to 0.048 % | extracted core |
| pm_vcm_buffer, gains 2, 16, 32 | at least 55 deg | 67.6 deg | ff_cold, gain 32 | 67.6 to 75.0 deg | extracted core |
| vcm_pin_current (and _high, _low) | within 100 nA | 0 nA | | 0 at gains 2 and 32, every corner | extracted core |
| pm_vref_loop_vcm_divider, VCM through 100 kOhm | at least 55 deg | 83.3 deg | ff_cold | 83.3 to 85.2 deg | extracted core |
| gain_error_g16_vcm_divider, VCM through 100 kOhm | within 1 % | 0.044 % | ff_cold | -0.008 to 0.044 % | extracted core |

Every loop bench (dm_loop, cm_loop, core_loop, bias_loop, ota_booster_loop, vcm_buffer_loop) sweeps from 1 Hz, and benches/loop_margin.py prints a margin only where the loop's gain at 1 Hz is above 0 dB and its phase there within 90 deg of zero, so a loop that is positive at DC fails its row. The VCM pin's current reads 0 nA because the pin reaches only MOS gates and the kit's models give no DC gate current; with the bleeds on the pin, as first built, the same bench read -3154 to +929 nA.

`signoff run signoff/core.toml` judges the drawn core alone and ends SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, core_transfer 1.0007 to 1.0009 with the extracted core inside the schematic circuit, and an area of 19,292 um2 as signoff prints it (the bounding box, about 87.5 by 220.5 um).

Every planted fault is caught in the same runs. In signoff/tanlix.toml, each side's mirror load driving the other side's error node (tests/faults/load_outputs_swapped.patch) fails gain_error_g16 (-248 to -193 %), and the IREF reference's lower device with its gate on its own drain (tests/faults/iref_diode_gate.patch) fails no_latch_recovery_gain (-100.06 to -100 %). The last piece before tap 16 left out of each side of the string (tests/faults/string_piece_missing.patch) moves the model's gain error to -3.06 to -3.11 % and fails model_gain_g16, a copy of tanlix_ctrl that opens the old tap on the same clock as it closes the new one (tests/faults/logic_break_before_make.patch) fails logic_bench with 1756 failures, and the gain-32 capacitor's switch driven from swapped select lines (tests/faults/cf32_switch_phase.patch), so that Cf32 is in at every gain but 32, fails peaking with 3.91 dB at gain 32, ss_cold. In signoff/core.toml, one upper quad unit typed as a P-side replica in place of an N-side one (tests/faults/quad_pattern_slip.patch) fails LVS.

The runs outside CI are recorded in doc/design_review.rst: the crossing corners, start-up with VDDD at 1.62 V, the sweep to +/-1.2 V and back, the wiring in series with R from Magic's resistance extraction (1.2 Ohm a side, beside 10.5 Ohm a side that the extraction places inside the pieces' heads), the offset from a linear gradient across the drawn placement (below 1e-6 mV, against 0.36 mV with the sides apart), the three forms of the specified input stage, and the gain change with the logic clocked at 50 MHz at ss_cold with VDDD at 1.62 V. The model's gain-code sweep and long gain-2 spectrum are recorded in doc/model.md.

## Using it

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every row against the locked table and the drawn core's DRC and LVS), ngspice 45 (with its d_cosim code model and the Icarus shim), Icarus Verilog, Yosys with read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts at $FLOW_HOME, Magic, Netgen, KLayout, make and Python 3.11 or later with the klayout module for layout/core.py (LAYOUT_PYTHON, by default $PYTHON_EXE). The SKY130 kit must be at $PDK_ROOT.

```
make            # whole circuit in transient at tt, printing the gain at each setting
make test       # what CI runs: unit tests, the core's GDS, signoff run on every configuration, signoff/pending
make prepare    # the core's GDS and the compiled tanlix_ctrl for d_cosim, in build/
make logic      # tanlix_ctrl's self-checking bench and reset test around the model
make flow       # the stock OpenROAD flow on tanlix_ctrl, in build/flow
make model-sweep     # the model at every gain code with its noise floor (doc/model.md)
make model-spectrum  # a 64-period spectrum of the model at gain 2 (doc/model.md)
make crossings  # runs outside CI, recorded in doc/design_review.rst
make series     # wiring in series with R, from Magic's resistance extraction
make gradient   # offset from a linear gradient across the drawn placement
make plots      # the drawn core, the datasheet's curves at tt and the trim curve at four corners, generated (klayout.lay; matplotlib from PyPI into build/plot-venv)
```

`signoff run` ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. A row of the specification listed in signoff/pending turns the verdict into SIGNOFF OPEN. The project's own items there, such as core_neutraliser_form, leave the verdict as it is, so CI prints the whole list after the run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level tanlix.sp |
| layout/ | core.py, which draws tanlix_core with klayout.db, and plot.py, which renders it |
| benches/ | one plain ngspice deck a figure, the shared source, reference and load (fixture.inc) with static tap lines (drive.inc) or tanlix_ctrl in d_cosim (ctrl.inc), the model bench (model.py and its decks), the logic bench (logic/), thd.py, loop_margin.py, which every loop bench's post step runs, and wrdata.py, the reader of wrdata tables that loop_margin.py and doc/plots.py share |
| rtl/ | tanlix_ctrl.sv |
| model/ | tanlix_model.sv, its testbench and the records run on it |
| flow/ | the script, configuration and constraints of the stock OpenROAD flow |
| runs/ | the corners and scripts of the runs outside CI |
| signoff/ | the locked table (a copy, never edited), the configurations (tanlix.toml for the whole circuit, core.toml for the drawn core) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (plots.py, datasheet_table.py), the design review, the notes on the model and the logic, and the notes on design failures |
