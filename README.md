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
                  +--ITRIM--> tanlix_trim (6-bit current DAC into SUMP, SUMN)
 GAIN[2:0], TRIM[5:0], CLK, RST_N --> tanlix_ctrl (VDDD) --SEL[4:0], TRIM--> level shifters
```

Each side of the input stage is a local loop. The input device and a replica device share one source node, so both see the same Vsb and the body effect drops out of their difference. A cascoded PMOS mirror compares their currents, and a shunt device moves the bottom of R until the replica carries the input device's current. The replica's gate then follows the input, a PMOS level shifter copies it onto R, and the shunt device is the only path from the summing node into the side, so the current at SUMP and SUMN is exactly the current through R. Cascode gates ride a feed resistor above the replica gate, so the input devices' Vds carries no signal.

The specification asks for a positive-feedback gm neutraliser with body-effect compensation diodes in the input stage. That form is not built. Three forms of it, reconstructed from the Calvo letter's text, were simulated at the four corners (doc/design_review.rst): the best delivers 0.955 to 1.027 of the current of R, against the 1 % that the gain row needs, and the exact-in-principle cross-quad latches at large inputs. The replica loop keeps the letter's shared-source body compensation and replaces the neutraliser by loop gain. The departure stays listed in signoff/pending as core_neutraliser_form.

The bias has two references. IREF sets the currents that flow through transistors alone (tails, OTA and CMFB bias). An amplifier holds VCM across 22 res_high_po pieces, the same piece as R, and every current whose I R drop sets a headroom (the shunt bias through R/2, the centre-tap sink, the level-shift feeds, the OTA tail booster's gate) is a copy of that current, so those drops hold over IREF and the resistor corner.

The common-mode loop (tanlix_cmfb) senses the outputs through resistors and holds them at VCM. The string's bleed resistors, which hold the summing nodes' common mode, return to VCMB, a unity-gain copy of VCM made by a small two-stage amplifier inside tanlix_cmfb, and not to the VCM pin. The pin therefore drives gates alone, and VCM may come from a divider: the rows hold the pin's current within +/-100 nA and run the VCM reference loop and the gain at gain 16 with VCM through 100 kOhm. With the bleeds on the pin, as first built, their current through the source's resistance moved every VCM-referenced bias and made the common-mode loop positive at DC at gain 2 (doc/design_review.rst, findings 26 and 27).

The core's matched devices are drawn (layout/core.py, doc/core_layout.png): input and replica devices, cascodes, shunts, level shifters and the pieces of R and the feeds, each kind interleaved between the sides about one common centre with dummies at the row ends. R and the feedback string are built from one half-length res_high_po piece, so RL/R is a ratio of piece counts with each piece's head included, and the level shifters sense R's end heads by their own wires (Kelvin). The mirror loads and compensation of each side (tanlix_core_load) and the other blocks are not drawn yet.

Gain 32 is the first of the specification's later modes. Each side of the string has 64 pieces with taps after 4, 8, 16, 32 and 64, and a feedback capacitor from the output to each tap. Those of gains 2 to 16 stay connected. The gain-32 one (0.10 pF) closes on its own switch at gain 32 alone, because a capacitor above the selected tap still reaches the summing node through the idle pieces and would take bandwidth from the lower gains (finding 31). Gain 32 has its own rows at every corner beside the locked ones.

The offset trim is the second later mode. tanlix_trim is a signed 6-bit current DAC (codes -32 to +31) at the summing nodes: bits 0 to 4 steer 1 to 16 PMOS units into SUMP, bit 5 steers 32 into SUMN, and a bit that is off steers its units into VSSA, so code 0 injects nothing. Each unit copies a sixtieth of ITRIM, a fifth of the VCM reference's current VCM/(22 Rp), so the input-referred step, one unit's current times R/2, is VCM/3300 (about 0.5 mV) and follows the resistor corner and temperature. Positive codes lower the offset. The OTA's own offset reaches the input divided by the gain, so one code cannot serve every gain (finding 30): the microcontroller trims each gain that it uses once, at 27 C and 3.3 V, with the search of benches/trim_search.inc (read at code 0, jump by the reading over the step, then walk one code towards zero while the reading improves), and writes each gain with its own code. The datasheet gives the code table and the procedure.

tanlix_ctrl (rtl/tanlix_ctrl.sv) turns the GAIN pins into the tap lines and passes the TRIM code on: codes 0 to 4 select gains 2 to 32, and codes 5 to 7 keep the present gain and trim. It synchronises GAIN and TRIM as one word, takes a word once three clock edges running have seen it, applies the trim on the same clock as the new gain's target, closes the new tap one clock before it opens the old one, also to and from gain 2, and resets to gain 2 and trim 0 through the same overlap, so the loop is never open (doc/logic.md). It goes through the stock OpenROAD flow on sky130hd (flow/). The analog benches that judge the function run it inside ngspice through d_cosim, clocked at 2 MHz with the bridges at the corner's VDDD.

model/tanlix_model.sv is a real-number SystemVerilog model for chip simulations: gain code, two-pole bandwidth, a seeded input noise floor with one density for each gain and an offset that the trim code moves by its step, with parameters that the model bench takes from simulations of the blocks at the same corner (doc/model.md). doc/datasheet.md is the datasheet.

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
| RST_N | input | VDDD | reset, active low, asynchronous to CLK; selects gain 2 and trim 0 through the same overlap as a change |
| TRIM[5:0] | input | VDDD | offset-trim code, two's complement, -32 to +31, each step about 0.5 mV input referred, positive codes lower the offset; taken with GAIN |
| SEL0 to SEL4 | input | VDDD | the tap lines without tanlix_ctrl, gain 2, 4, 8, 16, 32; the gain-2 tap closes on SEL0, when no other line is high or when VDDD is absent, and with two lines high the lower gain wins |
| TRIM0 to TRIM5 | input | VDDD | the trim lines without tanlix_ctrl; all read 0 with VDDD absent |

## Results

Every figure below comes from `signoff run signoff/tanlix.toml` on 2026-12-25 at commit 5111cce, in `make test` of `.ci/run` on a clean clone with an empty HOME (28.0 minutes for the whole of CI on 8 cores, with 158 minutes of CPU time, so about 80 minutes on 2 cores), and is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 85 C) and ff_cold (3.6 V, -40 C) unless a corner is named. Every bench simulates the whole circuit, so every row's view is the drawn core extracted by Magic (capacitance only) inside the schematic of the other blocks, with estimated loads on the wires between blocks. signoff prints these rows as "met on the schematic", because the blocks other than the core are still schematic. The model rows compare the model with that circuit, and the logic and flow rows run once, with no analog corner. Mismatch rows use fixed-seed samples. The run ends SIGNOFF PASS. signoff/pending lists only the specification's input stage, which is not built in the form that the specification names (core_neutraliser_form). doc/datasheet.md gives every row, the specification's and the project's own, with its figure at tt, its worst figure and where, generated from the same run.

The specification's rows:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| gain_error_g16 | within 1 % | 0.044 % | ff_cold gain 16 | -0.00774 to 0.044 % |
| gain_error_g16_mismatch | within 1 % (3sigma, 10 samples) | 0.409 % | ff_cold gain 16 | -0.351 to 0.409 % |
| thd_g2 | at most -60 dBc | -78.3 dBc | ss_hot gain 2 | -84.2 to -78.3 dBc |
| thd_g2_stretch | at most -70 dBc, stretch | -78.3 dBc | ss_hot gain 2 | -84.2 to -78.3 dBc |
| noise_g16 | at most 60 nV/rtHz | 31.8 nV/rtHz | ss_hot gain 16 | 23.9 to 31.8 nV/rtHz |
| noise_g16_stretch | at most 40 nV/rtHz, stretch | 31.8 nV/rtHz | ss_hot gain 16 | 23.9 to 31.8 nV/rtHz |
| bandwidth_g16 | at least 2 MHz | 3.69 MHz | ss_hot gain 16 | 3.69 to 7.21 MHz |
| offset | within 12 mV (3sigma, 30 samples) | -7.28 mV | ss_hot gain 2 | -7.28 to 6.85 mV |
| pm_differential | at least 55 deg | 70.8 deg | ff_cold gain 16 | 70.8 to 82.1 deg |
| pm_common_mode | at least 55 deg | 60.2 deg | ff_cold gain 2 | 60.2 to 67.7 deg |
| pm_core_loop | at least 55 deg | 68.9 deg | ff_cold gain 2 | 68.9 to 79.5 deg |
| power | at most 5 mW | 3.51 mW | tt |  |
| function_typical | within 2 % | -0.0149 % | tt gain 2 | -0.0149 to 0.00286 % |
| function | within 2 % | -0.0824 % | ss_hot gain 4 | -0.0824 to 0.0319 % |
| startup | within 25 mV | -0.127 mV | ss_hot VDDD -20 us | -0.127 to 0.00627 mV |
| startup_gain | within 5 % | 0.0441 % | ff_cold VDDD -20 us | -0.00746 to 0.0441 % |
| no_latch | within 50 mV | 1e-05 mV | ss_cold gain 16 | -5.7e-06 to 1e-05 mV |
| no_latch_recovery_gain | within 5 % | 0.0442 % | ff_cold gain 16 | -0.00753 to 0.0442 % |
| no_latch_mismatch | within 50 mV (every one of 10 samples) | 1.8e-05 mV | ff_cold gain 16 sample 5 | -1.6e-05 to 1.8e-05 mV |
| model_agreement | within 0.5 % | 0.0248 % | ss_hot | 0.0187 to 0.0248 % |
| logic_bench | at most 0 | 0 | no analog corner |  |
| logic_reset | at most 0 | 0 | no analog corner |  |
| flow_routing | at most 0 | 0 | no analog corner |  |
| flow_setup_slow | at least 0 ns | 13.4 ns | no analog corner |  |
| flow_hold_slow | at least 0 ns | 1.1 ns | no analog corner |  |
| flow_setup_fast | at least 0 ns | 14.9 ns | no analog corner |  |
| flow_hold_fast | at least 0 ns | 0.187 ns | no analog corner |  |

The offset trim's own rows, at every corner:

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| trim_step | 0.4 to 0.6 mV | 0.514 mV | ss_hot gain 16 | 0.489 to 0.514 mV |
| trim_range | at least 12 mV | 15.6 mV | ss_cold gain 16 | 15.6 to 16.4 mV |
| trim_monotonic | at most 0 | 0 | tt gain 16 |  |
| offset_trimmed | within 1 mV (every one of 30 samples) | -0.411 mV | ff_cold sample 6 | -0.411 to 0.355 mV |
| offset_trimmed_target | within 0.5 mV (every one of 30 samples), stretch | -0.411 mV | ff_cold sample 6 | -0.411 to 0.355 mV |
| trim_search_ok | at least 1 (every one of 30 samples) | 1 | tt sample 1 |  |
| noise_g16_trim | at most 60 nV/rtHz | 32.5 nV/rtHz | ss_hot gain 16 trim -32 | 24.5 to 32.5 nV/rtHz |
| gain_error_g16_trim | within 1 % | 0.0424 % | ff_cold gain 16 trim -32 | -0.0103 to 0.0424 % |
| power_trim | at most 5 mW | 3.53 mW | tt trim -1 |  |
| model_trim_offset | within 5 % | 0.344 % | ss_cold | 0.053 to 0.344 % |

The residual after the trim stays within 0.411 mV in every one of its 600 readings (30 samples, five gains, four corners), against a target of 0.5 mV. One code cannot serve every gain: 30 samples at tt with the code searched at gain 32 applied at gain 2 leave up to 2.20 mV at gain 2, 11 of them over 1 mV, against at most 0.259 mV with the gain-2 code (design review, finding 30). Noise at gain 16 rises by about 7 nV/rtHz in quadrature with all 32 units of bit 5 on, and not at all at code 0, where every unit steers into VSSA.

The project's other own rows (gain 32, the VCM pin, the inner loops, start-up and overload at gain 2, the gain changes through tanlix_ctrl, the model against the circuit) are met in the same run and listed in the datasheet. Every loop bench (dm_loop, cm_loop, core_loop, bias_loop, ota_booster_loop, vcm_buffer_loop) sweeps from 1 Hz, and benches/loop_margin.py prints a margin only where the loop's gain at 1 Hz is above 0 dB and its phase there within 90 deg of zero, so a loop that is positive at DC fails its row.

`signoff run signoff/core.toml` judges the drawn core alone and ends SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, core_transfer 1.0007 to 1.0009 with the extracted core inside the schematic circuit, and an area of 19,292 um2 as signoff prints it (the bounding box, about 87.5 by 220.5 um). Signoff's DRC does not report two of the kit's rules on the high-voltage layers: diff/tap.22 (hvi encloses every diffusion and tap that it marks by 0.18 um) and hvntm.3 (hvntm encloses every n+ diffusion inside hvi by 0.185 um). The kit's KLayout deck has no such rule, and Magic's full rules did not report them. The project's own check, `make markers` (layout/marker_check.py, part of `make test`), measures both on the same GDS, and its run of 2026-12-26 finds no place under either.

Every planted fault is caught in the same runs. In signoff/tanlix.toml:

- each side's mirror load driving the other side's error node (tests/faults/load_outputs_swapped.patch) fails gain_error_g16 (-248 to -193 %);
- the IREF reference's lower device with its gate on its own drain (tests/faults/iref_diode_gate.patch) fails no_latch_recovery_gain (-100.06 to -100.01 %);
- the last piece before tap 16 left out of each side of the string (tests/faults/string_piece_missing.patch) moves the model's gain error to -3.06 to -3.11 % and fails model_gain_g16;
- a copy of tanlix_ctrl that opens the old tap on the same clock as it closes the new one (tests/faults/logic_break_before_make.patch) fails logic_bench with 2340 failures;
- the gain-32 capacitor's switch driven from swapped select lines (tests/faults/cf32_switch_phase.patch) fails peaking with 3.92 dB at gain 32, ss_cold;
- one unit of the trim DAC's bit 4 on bit 5's node, so that it steers into SUMN with the sign bit (tests/faults/trim_unit_wrong_side.patch), fails trim_step with steps from -0.004 to 1.52 mV, 12 of them outside 0.4 to 0.6 mV.

In signoff/core.toml, one upper quad unit typed as a P-side replica in place of an N-side one (tests/faults/quad_pattern_slip.patch) fails LVS.

The runs outside CI are recorded in doc/design_review.rst: the crossing corners, start-up with VDDD at 1.62 V, the sweep to +/-1.2 V and back, the wiring in series with R from Magic's resistance extraction (1.2 Ohm a side, beside 10.5 Ohm a side that the extraction places inside the pieces' heads), the offset from a linear gradient across the drawn placement (below 1e-6 mV, against 0.36 mV with the sides apart), the three forms of the specified input stage, the gain change with the logic clocked at 50 MHz at ss_cold with VDDD at 1.62 V, and for the trim the check that a run keeps its mismatch draw across the change to 27 C and back, and the gain-32 code applied at gain 2. The crossing corners and the 50 MHz gain change were last run before the trim DAC was added. The model's gain-code sweep and long gain-2 spectrum are recorded in doc/model.md.

## Using it

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every row against the locked table and the drawn core's DRC and LVS), ngspice 45 (with its d_cosim code model and the Icarus shim), Icarus Verilog, Yosys with read_slang, OpenROAD and OpenSTA with OpenROAD-flow-scripts at $FLOW_HOME, Magic, Netgen, KLayout, make and Python 3.11 or later with the klayout module for layout/core.py (LAYOUT_PYTHON, by default $PYTHON_EXE). The SKY130 kit must be at $PDK_ROOT.

```
make            # whole circuit in transient at tt, printing the gain at each setting
make test       # what CI runs: unit tests, the core's GDS and its marker check, signoff run on every configuration, signoff/pending
make prepare    # the core's GDS and the compiled tanlix_ctrl for d_cosim, in build/
make markers    # the kit's rules diff/tap.22 and hvntm.3 on the core's GDS, which signoff's DRC does not report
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
| spice/ | one hand-written subcircuit a block (the level shifter of the SEL and TRIM lines is a leaf of its own), and the top level tanlix.sp |
| layout/ | core.py, which draws tanlix_core with klayout.db, plot.py, which renders it, and marker_check.py, which measures the kit's rules diff/tap.22 and hvntm.3 on its GDS |
| benches/ | one plain ngspice deck a figure, the shared source, reference and load (fixture.inc) with static tap lines (drive.inc) or tanlix_ctrl in d_cosim (ctrl.inc), the model bench (model.py and its decks), the logic bench (logic/), the trim search (trim_search.inc) with its benches (trim.sp, trim_steps.sp and trim_steps.py), thd.py, loop_margin.py, which every loop bench's post step runs, and wrdata.py, the reader of wrdata tables that loop_margin.py and doc/plots.py share |
| rtl/ | tanlix_ctrl.sv |
| model/ | tanlix_model.sv, its testbench and the records run on it |
| flow/ | the script, configuration and constraints of the stock OpenROAD flow |
| runs/ | the corners and scripts of the runs outside CI |
| signoff/ | the locked table (a copy, never edited), the configurations (tanlix.toml for the whole circuit, core.toml for the drawn core) and the pending list |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (plots.py, datasheet_table.py), the design review, the notes on the model and the logic, and the notes on design failures |
