# Control logic

tanlix_ctrl (rtl/tanlix_ctrl.sv) sets the gain of the front end from three static pins. It runs from VDDD (1.8 V) and drives the five tap lines into the level shifters of tanlix_rl_array. The level shifters close tap 2 on SEL0 or when no other line is high, and taps 4, 8, 16 and 32 on SEL1 to SEL4. With two taps closed the lower gain wins, so the loop stays closed while a change is under way.

| GAIN[2:0] | Gain | Line |
|---|---|---|
| 0 | 2 | SEL0 |
| 1 | 4 | SEL1 |
| 2 | 8 | SEL2 |
| 3 | 16 | SEL3 |
| 4 | 32 | SEL4 |
| 5, 6, 7 | reserved, the present gain stays | |

A reserved code is never taken, so the logic keeps whatever gain it holds, and after reset that is gain 2.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | CLK pin, 50 MHz (20 ns) |
| rst_n | input | 1 | RST_N pin, active low, asynchronous to clk |
| gain | input | 3 | GAIN[2:0] pins, code as in the table above, asynchronous to clk |
| sel | output | 5 | SEL4..SEL0 to the level shifters, sel[0] for gain 2 |

| Register | Width | Function |
|---|---|---|
| reset_sync | 2 | synchroniser of rst_n |
| gain_meta, gain_sync | 3 each | synchroniser of gain |
| gain_held, gain_older | 3 each | the synchronised code one and two clocks earlier |
| target | 3 | the code that sel is moving to or holds |
| sel | 5 | tap lines |

## Invariant

Never zero taps closed, and two only during the overlap clock of a change. On the lines this means:

- at most two lines are high, and two for one clock at a time;
- on each clock, lines either rise or fall, never both;
- the taps closed before and after every clock, as the level shifters decode them, have one in common.

## Gain change

A code is taken once three rising edges in a row have seen it at the synchroniser's output, so a pulse on GAIN shorter than two clocks is ignored, and so are the codes between bits that change up to two clocks apart. A code from 5 to 7 is not taken however long it stays. A new code is taken only while sel holds its target alone, so a change under way finishes before the next one starts. Edges are counted from the first that samples the new code.

| Edge | Event |
|---|---|
| 0 | gain_meta takes the new code |
| 1 | gain_sync |
| 2 | gain_held |
| 3 | gain_older, the code is now stable |
| 4 | target takes the code |
| 5 | the new line rises, two lines high |
| 6 | the old line falls |

The new line is alone at most 7 clocks (140 ns) after the pins change. The same sequence runs to and from gain 2.

## Reset

Reset has no asynchronous path into sel, because dropping the lines at once would open the loop. RST_N passes through reset_sync, and while it is asserted each clock does one of three things:

- with SEL0 high, every other line falls and target is gain 2;
- with more than one line high and SEL0 low, all but the lowest fall and target points at that line;
- with one line high, SEL0 rises beside it and target is gain 2.

From gain 8 this gives 00100, 00101, 00001. In the middle of a change from 4 to 8 it gives 00110, 00010, 00011, 00001. From any state tap 2 is alone within 6 clocks of RST_N falling. Because target always names a line that is high, a release at any clock ends like a normal change, and the pins' code is reached within 7 clocks of the release. The clock must run during reset.

## Bench

benches/logic holds two Icarus tops (iverilog -g2012) and a checker of the invariant, tap_monitor, which samples sel on every falling clock edge. The main bench, tanlix_ctrl_tb, drives the real-number model tanlix_model (model/tanlix_model.sv) with default parameters from sel. It covers:

- reset held from power-up and released at gain 2;
- all twenty ordered pairs of the codes 0 to 4, each at a different phase to the clock;
- each reserved code from each gain, which must not move sel for 12 clocks, followed by a change to a valid code;
- the code in force written again three times, which must not move sel;
- pulses on GAIN of 0.3, 0.9, 1.0, 1.2, 1.5 and 1.9 clocks to each of the other seven pin values, at four phases, which must not move sel for 12 clocks;
- every change of more than one bit between valid codes (0 and 3, 1 and 2, 1 and 4, 2 and 4, and 3 and 4, which changes all three bits), both ways, with the first and last bits 0.5, 1.0, 1.5 and 1.9 clocks apart and a middle bit halfway, in every order of the bits, where only the lines of the old and new code may rise;
- reset asserted 0 to 7 clocks after a pin change, held 1, 2, 3 or 8 clocks;
- reset held at gain 32, then released;
- reset released with reserved code 6 on the pins, which must keep gain 2.

Each change must leave the new line alone within 7 clocks of the pin change, and the new line must not rise within two clocks of it. After each change the model's gain is measured with a DC differential input of +20 mV and then -20 mV, each held 5 us and read as the mean of 16 readings 50 ns apart. The gain is the difference of the two differential outputs over 40 mV, so the model's offset cancels, and it must lie within 2 % of the code's gain.

The reset test, tanlix_ctrl_reset_tb, starts from Icarus's unknown state with RST_N low and the clock running, and then from each of the 1024 states of sel, target and reset_sync, written between clock edges. The invariant is judged from the first clock on which reset acts, and tap 2 must be alone within 6 clocks. The release comes with each of the eight pin codes in turn, and the pins' code must then be reached, or gain 2 kept for a reserved code. From 6 clocks after RST_N first falls, every unknown bit of sel and every output of the model that is not a number counts as an unknown output, once a clock.

benches/logic/run.py compiles and runs both tops and prints `failures` (both tops together) and `unknown_outputs`. It exits non-zero when iverilog or vvp fails or when a count is missing or not a count. MODEL (a make variable, or the environment) points it at another copy of the model.

## Flow

flow/run.sh runs the stock OpenROAD-flow-scripts flow from $FLOW_HOME on platform sky130hd, with flow/config.mk and flow/constraint.sdc, and writes everything under build/flow. It then times the routed design with its extracted parasitics (6_final.v and 6_final.spef) in OpenSTA, one corner per run, with set_timing_derate -early 0.95 and -late 1.05.

| Setting | Value |
|---|---|
| front end | read_slang (SYNTH_HDL_FRONTEND = slang) |
| CORNERS | slow fast |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| HOLD_SLACK_MARGIN | 0.2 ns |
| die, core | 60 x 60 um, 5.52 to 54.28 by 5.44 to 54.4 um |
| PLACE_DENSITY | 0.35 |
| clk | 20 ns, 0.25 ns uncertainty, 0.15 ns transition |
| gain, rst_n | false paths (synchronised), driven by inv_2 |
| sel | 4 ns output delay, 20 fF load |

The die is fixed, because a utilisation target would leave the 22 flip-flops less than one pitch of the met4 and met5 straps. The flow's make lvs fails as installed and is not run.

## Results

`signoff sim signoff/tanlix.toml logic --corner tt` and `signoff sim signoff/tanlix.toml flow --corner tt` at commit 90d65ec gave:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| changes checked | 323 |
| overlap clocks seen | 394 |
| power-up states | 1024 |
| slowest change | 6.95 clocks |
| route_violations | 0 |
| setup_slack_slow_ns | 13.507 |
| hold_slack_slow_ns | 1.190 |
| setup_slack_fast_ns | 14.995 |
| hold_slack_fast_ns | 0.200 |

The bench takes about 5 s of CPU. The flow takes 76 s on 2 cores and places 144 instances (22 flip-flops, 20 timing-repair buffers, 4 clock buffers, 30 tap cells) in 1264 um2 of cell area. The worst hold path runs from reset_sync to sel[0] at the fast corner, where the 0.25 ns uncertainty takes most of the margin.

The planted fault tests/faults/logic_break_before_make.patch moves the sequencer straight from the old line to the new one. Applied to a copy of the tree, the bench then counts 1756 failures, all of them breaks of the invariant.
