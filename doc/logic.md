# Control logic

tanlix_ctrl (rtl/tanlix_ctrl.sv) sets the gain of the front end from two static pins. It runs from VDDD (1.8 V) and drives the four tap lines into the level shifters of tanlix_rl_array. The level shifters close tap 2 on SEL0 or when no other line is high, and taps 4, 8 and 16 on SEL1, SEL2 and SEL3. With two taps closed the lower gain wins, so the loop stays closed while a change is under way.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | CLK pin, 50 MHz (20 ns) |
| rst_n | input | 1 | RST_N pin, active low, asynchronous to clk |
| gain | input | 2 | GAIN[1:0] pins, 0 to 3 for gain 2, 4, 8, 16, asynchronous to clk |
| sel | output | 4 | SEL3..SEL0 to the level shifters, sel[0] for gain 2 |

| Register | Width | Function |
|---|---|---|
| reset_sync | 2 | synchroniser of rst_n |
| gain_meta, gain_sync | 2 each | synchroniser of gain |
| gain_held, gain_older | 2 each | the synchronised code one and two clocks earlier |
| target | 2 | the code that sel is moving to or holds |
| sel | 4 | tap lines |

## Invariant

Never zero taps closed, and two only during the overlap clock of a change. On the lines this means:

- at most two lines are high, and two for one clock at a time;
- on each clock, lines either rise or fall, never both;
- the taps closed before and after every clock, as the level shifters decode them, have one in common.

## Gain change

A code is taken once three rising edges in a row have seen it at the synchroniser's output, so a pulse on GAIN shorter than two clocks is ignored, and so is the code between two bits that change up to two clocks apart. A new code is taken only while sel holds its target alone, so a change under way finishes before the next one starts. Edges are counted from the first that samples the new code.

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

From gain 8 this gives 0100, 0101, 0001. In the middle of a change from 4 to 8 it gives 0110, 0010, 0011, 0001. From any state tap 2 is alone within 6 clocks of RST_N falling. Because target always names a line that is high, a release at any clock ends like a normal change, and the pins' code is reached within 7 clocks of the release. The clock must run during reset.

## Bench

benches/logic holds two Icarus tops (iverilog -g2012) and a checker of the invariant, tap_monitor, which samples sel on every falling clock edge. The main bench, tanlix_ctrl_tb, drives the real-number model tanlix_model (model/tanlix_model.sv) with default parameters from sel. It covers:

- reset held from power-up and released at gain 2;
- all twelve ordered pairs of codes, each at a different phase to the clock;
- the code in force written again three times, which must not move sel;
- pulses on GAIN of 0.3, 0.9, 1.0, 1.2, 1.5 and 1.9 clocks to each other code, at four phases, which must not move sel for 12 clocks;
- changes from 0 to 3 and from 1 to 2 and back with the two bits 0.5, 1.0, 1.5 and 1.9 clocks apart, either bit first, where only the lines of the old and new code may rise;
- reset asserted 0 to 7 clocks after a pin change, held 1, 2, 3 or 8 clocks;
- reset held at gain 16, then released.

Each change must leave the new line alone within 7 clocks of the pin change, and the new line must not rise within two clocks of it. After each change the model's gain is measured with a DC differential input of +20 mV and then -20 mV, each held 5 us and read as the mean of 16 readings 50 ns apart. The gain is the difference of the two differential outputs over 40 mV, so the model's offset cancels, and it must lie within 2 % of 2, 4, 8 or 16.

The reset test, tanlix_ctrl_reset_tb, starts from Icarus's unknown state with RST_N low and the clock running, and then from each of the 256 states of sel, target and reset_sync, written between clock edges. The invariant is judged from the first clock on which reset acts, tap 2 must be alone within 6 clocks, and the pins' code must be reached after the release. From 6 clocks after RST_N first falls, every unknown bit of sel and every output of the model that is not a number counts as an unknown output, once a clock.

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

The die is fixed, because a utilisation target would leave the 16 flip-flops less than one pitch of the met4 and met5 straps. The flow's make lvs fails as installed and is not run.

## Results

`signoff sim signoff/tanlix.toml logic --corner tt`, with MODEL set to the model's file before it was merged, and `signoff sim signoff/tanlix.toml flow --corner tt` gave:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| changes checked | 89 |
| overlap clocks seen | 170 |
| slowest change | 6.95 clocks |
| route_violations | 0 |
| setup_slack_slow_ns | 13.608 |
| hold_slack_slow_ns | 1.172 |
| setup_slack_fast_ns | 15.042 |
| hold_slack_fast_ns | 0.173 |

The bench takes about 7 s of CPU. The flow takes 81 s on 2 cores and places 113 cells (16 flip-flops, 14 timing-repair buffers, 3 clock buffers) in 941 um2 of cell area. The worst hold path runs from gain_sync to target at the fast corner, where the 0.25 ns uncertainty takes most of the margin.

The planted fault tests/faults/logic_break_before_make.patch moves the sequencer straight from the old line to the new one. The bench then counts 678 failures, all of them breaks of the invariant.
