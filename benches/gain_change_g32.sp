Tanlix gain change from 16 to 32 and down to 2 through tanlix_ctrl while a sine runs
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* 100 kHz sine, 25 mV peak differential, so 0.8 V peak out at gain 32
VINP inp_src 0 dc 1.65 sin(1.65 12.5m 100k)
VINN inn_src 0 dc 1.65 sin(1.65 -12.5m 100k)
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

* GAIN PINS
* code 3 (gain 16) from the start, code 4 (gain 32) from 12.5 us, code 0
* (gain 2) from 42.5 us; both changes land on a peak of the sine, where an
* open loop would slew furthest
VGAIN2 gain2 0 pwl(0 0 12.5u 0 12.502u {vddd} 42.5u {vddd} 42.502u 0)
VGAIN1 gain1 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0)
VGAIN0 gain0 0 pwl(0 {vddd} 12.5u {vddd} 12.502u 0)

.include benches/ctrl.inc

* TAPS AND FORCE PATH
* A switch counts as closed with its gate below 0.5 V, where it conducts at
* every corner. SUM - SEN is the force switch's drop while a tap is closed
* and grows at i/C_SUM when none is.
BTAPS taps 0 v=(v(xdut.xrl.onb2) < 0.5 ? 1 : 0) + (v(xdut.xrl.onb4) < 0.5 ? 1 : 0)
+ + (v(xdut.xrl.onb8) < 0.5 ? 1 : 0) + (v(xdut.xrl.onb16) < 0.5 ? 1 : 0)
+ + (v(xdut.xrl.onb32) < 0.5 ? 1 : 0)
BFORCE force 0 v=max(abs(v(xdut.sump)-v(xdut.senp)), abs(v(xdut.sumn)-v(xdut.senn)))

.tran 10n 70u 0 10n

* SETTLED GAIN
* two periods at each gain, the first 7.5 us after its change
.meas tran high_out_max max v(od) from=20u to=40u
.meas tran high_out_min min v(od) from=20u to=40u
.meas tran high_in_max max v(id) from=20u to=40u
.meas tran high_in_min min v(id) from=20u to=40u
.meas tran low_out_max max v(od) from=50u to=70u
.meas tran low_out_min min v(od) from=50u to=70u
.meas tran low_in_max max v(id) from=50u to=70u
.meas tran low_in_min min v(id) from=50u to=70u
.meas tran error_high_pct param='((high_out_max-high_out_min)/(high_in_max-high_in_min)/32-1)*100'
.meas tran error_low_pct param='((low_out_max-low_out_min)/(low_in_max-low_in_min)/2-1)*100'
.meas tran gain_error_pct param='abs(error_high_pct) > abs(error_low_pct) ? error_high_pct : error_low_pct'

* LOOP AT THE CHANGE
* from each pin change to 7.5 us after it, both ways
.meas tran taps_up_min min v(taps) from=12.5u to=20u
.meas tran taps_down_min min v(taps) from=42.5u to=50u
.meas tran taps_closed_min param='min(taps_up_min, taps_down_min)'
.meas tran force_up_max max v(force) from=12.5u to=20u
.meas tran force_down_max max v(force) from=42.5u to=50u
.meas tran force_step_mv param='max(force_up_max, force_down_max)*1000'

.control
set num_threads=1
.endc
.end
