# Control logic

tanlix_ctrl (rtl/tanlix_ctrl.sv) sets the gain of the front end from three static pins and the offset trim from six more. It runs from VDDD (1.8 V), drives the five tap lines into the level shifters of tanlix_rl_array and the six trim lines into those of tanlix_trim. The tap level shifters close tap 2 on SEL0 or when no other line is high, and taps 4, 8, 16 and 32 on SEL1 to SEL4. With two taps closed the lower gain wins, so the loop stays closed while a change is under way.

| GAIN[2:0] | Gain | Line |
|---|---|---|
| 0 | 2 | SEL0 |
| 1 | 4 | SEL1 |
| 2 | 8 | SEL2 |
| 3 | 16 | SEL3 |
| 4 | 32 | SEL4 |
| 5, 6, 7 | reserved, the present gain stays | |

TRIM[5:0] is a two's-complement code from -32 to +31, with TRIM5 the sign bit, and trim_line carries the code in force to the trim DAC. A reserved gain code is never taken, so the logic keeps whatever gain and trim it holds, whatever TRIM says, and after reset that is gain 2 and trim 0.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | CLK pin, 50 MHz (20 ns) |
| rst_n | input | 1 | RST_N pin, active low, asynchronous to clk |
| gain | input | 3 | GAIN[2:0] pins, code as in the table above, asynchronous to clk |
| trim | input | 6 | TRIM[5:0] pins, two's complement, asynchronous to clk |
| sel | output | 5 | SEL4..SEL0 to the level shifters, sel[0] for gain 2 |
| trim_line | output | 6 | TRIM5..TRIM0 to the level shifters, the trim code in force |

| Register | Width | Function |
|---|---|---|
| reset_sync | 2 | synchroniser of rst_n |
| pins_meta, pins_sync | 9 each | synchroniser of the word {gain, trim} |
| pins_held, pins_older | 9 each | the synchronised word one and two clocks earlier |
| target | 3 | the code that sel is moving to or holds |
| sel | 5 | tap lines |
| trim_line | 6 | trim code in force |

## Invariant

Never zero taps closed, and two only during the overlap clock of a change. On the lines this means:

- at most two lines are high, and two for one clock at a time;
- on each clock, lines either rise or fall, never both;
- the taps closed before and after every clock, as the level shifters decode them, have one in common.

## Gain and trim change

GAIN and TRIM pass the synchroniser together as one 9-bit word. A word is taken once three rising edges in a row have seen it at the synchroniser's output, so a pulse shorter than two clocks on any of the nine lines is ignored, and so are the words between lines that change up to two clocks apart. A word with a gain code from 5 to 7 is not taken however long it stays, so neither its gain nor its trim is applied. A new word is taken only while sel holds its target alone, so a change under way finishes before the next one starts. target and trim_line are loaded on the same edge from the same word, so a gain is never applied with the trim of another word. Edges are counted from the first that samples the new word.

| Edge | Event |
|---|---|
| 0 | pins_meta takes the new word |
| 1 | pins_sync |
| 2 | pins_held |
| 3 | pins_older, the word is now stable |
| 4 | target and trim_line take the word |
| 5 | the new line rises, two lines high |
| 6 | the old line falls |

The new trim is on trim_line at most 5 clocks (100 ns) after the pins change, and the new tap line is alone at most 7 clocks (140 ns) after. A change of TRIM alone ends at edge 4 and leaves sel as it is. The same sequence runs to and from gain 2.

## Reset

Reset has no asynchronous path into sel, because dropping the lines at once would open the loop. RST_N passes through reset_sync, and while it is asserted each clock does one of three things:

- with SEL0 high, every other line falls and target is gain 2;
- with more than one line high and SEL0 low, all but the lowest fall and target points at that line;
- with one line high, SEL0 rises beside it and target is gain 2.

From gain 8 this gives 00100, 00101, 00001. In the middle of a change from 4 to 8 it gives 00110, 00010, 00011, 00001. From any state tap 2 is alone within 6 clocks of RST_N falling. Because target always names a line that is high, a release at any clock ends like a normal change, and the pins' word is reached within 7 clocks of the release. A reserved gain code on the pins at the release keeps gain 2 and trim 0. The clock must run during reset.

The trim has no loop to keep closed, so trim_line goes to 0 on the first clock on which reset_sync asserts reset, two clocks after RST_N falls.

## Bench

benches/logic holds two Icarus tops (iverilog -g2012) and two checkers, which sample on every falling clock edge. tap_monitor checks the invariant on sel. trim_monitor keeps every value of the pins {GAIN, TRIM} with the time it appeared. It checks that trim_line is 0 from the first clock on which reset acts, and that outside reset every new pair of target and trim_line is a word that stayed on the pins for two clocks or more and left them no earlier than two and a half clocks before the edge that took it. A trim that moves a clock away from its gain shows as a pair that was never on the pins.

The main bench, tanlix_ctrl_tb, drives the real-number model tanlix_model (model/tanlix_model.sv) from sel and trim_line, with default parameters except OFFSET_MV = 0 and TRIM_STEP_MV = 0.5 mV. It covers:

- reset held from power-up and released at gain 2 and trim 0;
- changes of TRIM alone, 13 at each gain, which together take all 64 codes;
- all twenty ordered pairs of the codes 0 to 4, each with a new trim and at a different phase to the clock;
- each reserved code from each gain, written with a new trim and then with another, which must move neither sel nor trim_line for 12 clocks after either, followed by a change to a valid code that takes the trim on the pins;
- the code in force written again three times, which must not move sel;
- pulses on GAIN of 0.3, 0.9, 1.0, 1.2, 1.5 and 1.9 clocks to each of the other seven pin values, at four phases, which must move neither sel nor trim_line for 12 clocks;
- pulses on TRIM of the same widths and phases, on each line alone, on all six lines with all three GAIN lines, and on TRIM5, TRIM3 and TRIM1 with GAIN0, which must move neither sel nor trim_line for 12 clocks;
- every change of more than one GAIN bit between valid codes (0 and 3, 1 and 2, 1 and 4, 2 and 4, and 3 and 4, which changes all three bits), both ways, with the first and last bits 0.5, 1.0, 1.5 and 1.9 clocks apart and a middle bit halfway, in every order of the bits, where only the lines of the old and new code may rise;
- changes of gain and of five TRIM bits between the same pairs of codes with the lines 0.5, 1.0, 1.5 and 1.9 clocks apart, in four orders (GAIN first, TRIM first, and the TRIM lines one by one upwards and downwards with GAIN among them), where only the old and the new word may be taken;
- reset asserted 0 to 7 clocks after a change of gain and trim, held 1, 2, 3 or 8 clocks, where the 8-clock reset must reach gain 2 and trim 0 and the pins' word must be reached after the release;
- reset held at gain 32 with a trim, then released;
- reset released with reserved code 6 and trim -22 on the pins, which must keep gain 2 and trim 0.

Each change must leave the new line alone within 7 clocks of the pin change and the new trim on trim_line within 5 clocks, and neither may move within two clocks of it. When both move, trim_line must move one clock before the new line rises, which is the clock on which target takes the code. After each change the model's output is measured with a DC differential input of +20 mV and then -20 mV, each held 5 us and read as the mean of 16 readings 50 ns apart. The gain is the difference of the two differential outputs over 40 mV, which must lie within 2 % of the code's gain. The input-referred offset is the mean of the two outputs over that gain, which must lie within 0.1 mV of 0.5 mV times the trim code in force.

The reset test, tanlix_ctrl_reset_tb, starts from Icarus's unknown state with RST_N low and the clock running, and then from each of the 1024 states of sel, target and reset_sync, written between clock edges with a trim code on trim_line. The invariant is judged from the first clock on which reset acts, tap 2 must be alone within 6 clocks, and trim_line must be 0 from the first reset clock. The release comes with each of the eight gain codes in turn and a trim, and the pins' gain and trim must then be reached, or gain 2 and trim 0 kept for a reserved code. From 6 clocks after RST_N first falls, every unknown bit of sel and trim_line and every output of the model that is not a number counts as an unknown output, once a clock.

benches/logic/run.py compiles and runs both tops and prints `failures` (both tops together) and `unknown_outputs`. The main bench's log also gives the pin changes checked (`changes`), the clocks on which trim_line moved (`trim_changes`), the overlap clocks and the slowest change. It exits non-zero when iverilog or vvp fails or when a count is missing or not a count. MODEL (a make variable, or the environment) points it at another copy of the model.

## Flow

flow/run.sh runs the stock OpenROAD-flow-scripts flow from $FLOW_HOME on platform sky130hd, with flow/config.mk and flow/constraint.sdc, and writes everything under build/flow. It then times the routed design with its extracted parasitics (6_final.v and 6_final.spef) in OpenSTA, one corner per run, with set_timing_derate -early 0.95 and -late 1.05.

| Setting | Value |
|---|---|
| front end | read_slang (SYNTH_HDL_FRONTEND = slang) |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| HOLD_SLACK_MARGIN | 0.2 ns |
| die, core | 80 x 80 um, 5.52 to 74.06 by 5.44 to 73.44 um |
| PLACE_DENSITY | 0.35 |
| clk | 20 ns, 0.25 ns uncertainty, 0.15 ns transition |
| gain, trim, rst_n | false paths (synchronised), driven by inv_2 |
| sel, trim_line | 4 ns output delay, 20 fF load |

The die is fixed, because a utilisation target would leave a block this small less than one pitch of the met4 and met5 straps. It grew from 60 to 80 um with the trim, because the 52 flip-flops failed detailed placement in CTS on the 60 um die. The flow's make lvs fails as installed and is not run.

## Results

`signoff sim signoff/tanlix.toml logic --corner tt` and `signoff sim signoff/tanlix.toml flow --corner tt` at commit eada6e5 gave:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| changes checked | 680 |
| trim_line changes seen | 457 |
| overlap clocks seen | 686 |
| power-up states | 1024 |
| slowest change | 6.95 clocks |
| route_violations | 0 |
| setup_slack_slow_ns | 13.354 |
| hold_slack_slow_ns | 1.096 |
| setup_slack_fast_ns | 14.921 |
| hold_slack_fast_ns | 0.187 |

The bench takes about 16 s of CPU. The flow takes 87 s on 2 cores and places 272 instances (52 flip-flops, 56 timing-repair buffers, 6 clock buffers, 2 clock inverters, 54 tap cells and 102 logic cells) in 2611 um2 of cell area, 56 % of the core. The worst hold path runs from sel[2] to sel[3] at the fast corner, where the 0.25 ns uncertainty takes most of the margin.

The planted fault tests/faults/logic_break_before_make.patch moves the sequencer straight from the old line to the new one. Applied to a copy of the tree, `python3 benches/logic/run.py` then counts 2340 failures (1026 in the main bench, 1314 in the reset test), all of them breaks of the invariant.
