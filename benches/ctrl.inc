.include benches/fixture.inc

* CONTROL LOGIC
* tanlix_ctrl runs in Icarus through d_cosim and reads the pins gain2, gain1
* and gain0 that the deck drives, and TRIM[5:0] from the parameter trim.
* RST_N is held low for the first microsecond with the clock running, as the
* microcontroller does at power-up.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tanlix_ctrl_cosim.vvp"]
.model to_logic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd})
.model to_pins dac_bridge(out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n)

* The logic is timed for 50 MHz. The benches clock it at 2 MHz, because
* every clock edge costs the analog solver time steps; the overlap then lasts
* 500 ns instead of 20 ns.
.param clock_period = 500n
VCLK clk 0 pulse(0 {vddd} {clock_period/2} 1n 1n {clock_period/2 - 1n} {clock_period})
VRST rst_n 0 pwl(0 0 1u 0 1.001u {vddd})

* TRIM PINS
* trim is the signed code, -32 to 31, sent as six two's-complement bits
.include benches/trim_bits.inc
.param trim = 0
ETRIM_PIN5 trim_pin5 0 vddd 0 {trim_bit(trim, 32)}
ETRIM_PIN4 trim_pin4 0 vddd 0 {trim_bit(trim, 16)}
ETRIM_PIN3 trim_pin3 0 vddd 0 {trim_bit(trim, 8)}
ETRIM_PIN2 trim_pin2 0 vddd 0 {trim_bit(trim, 4)}
ETRIM_PIN1 trim_pin1 0 vddd 0 {trim_bit(trim, 2)}
ETRIM_PIN0 trim_pin0 0 vddd 0 {trim_bit(trim, 1)}

ALOGIC_IN [rst_n clk gain2 gain1 gain0 trim_pin5 trim_pin4 trim_pin3 trim_pin2 trim_pin1 trim_pin0]
+ [logic_rst_n logic_clk logic_gain2 logic_gain1 logic_gain0
+ logic_trim_pin5 logic_trim_pin4 logic_trim_pin3 logic_trim_pin2 logic_trim_pin1 logic_trim_pin0] to_logic
ACTRL [logic_rst_n logic_clk logic_gain2 logic_gain1 logic_gain0
+ logic_trim_pin5 logic_trim_pin4 logic_trim_pin3 logic_trim_pin2 logic_trim_pin1 logic_trim_pin0]
+ [logic_sel4 logic_sel3 logic_sel2 logic_sel1 logic_sel0
+ logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0] ctrl_logic
ALOGIC_OUT [logic_sel4 logic_sel3 logic_sel2 logic_sel1 logic_sel0
+ logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0]
+ [drive4 drive3 drive2 drive1 drive0
+ trim_drive5 trim_drive4 trim_drive3 trim_drive2 trim_drive1 trim_drive0] to_pins

* output resistance of a small cell and the wire to each level shifter
RSEL0 drive0 sel0 1k
RSEL1 drive1 sel1 1k
RSEL2 drive2 sel2 1k
RSEL3 drive3 sel3 1k
RSEL4 drive4 sel4 1k
CSEL0 sel0 0 10f
CSEL1 sel1 0 10f
CSEL2 sel2 0 10f
CSEL3 sel3 0 10f
CSEL4 sel4 0 10f
RTRIM0 trim_drive0 trim0 1k
RTRIM1 trim_drive1 trim1 1k
RTRIM2 trim_drive2 trim2 1k
RTRIM3 trim_drive3 trim3 1k
RTRIM4 trim_drive4 trim4 1k
RTRIM5 trim_drive5 trim5 1k
CTRIM0 trim0 0 10f
CTRIM1 trim1 0 10f
CTRIM2 trim2 0 10f
CTRIM3 trim3 0 10f
CTRIM4 trim4 0 10f
CTRIM5 trim5 0 10f
