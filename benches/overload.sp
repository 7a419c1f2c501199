Tanlix recovery from +1 V and -1 V differential overloads
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* +1 V from 10 to 20 us, -1 V from 40 to 50 us, 100 ns edges; a 10 mV step
* 10 us after each overload (30.1 and 60.1 us) checks that the gain is back
VCMIN cmin 0 1.65
VDIF dif 0 pwl(0 0 10u 0 10.1u 1 20u 1 20.1u 0 30.1u 0 30.2u 10m 40u 10m 40.1u -1 50u -1 50.1u 0
+ 60.1u 0 60.2u 10m)
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.tran 20n 64.1u

* offset cancels in the difference, a latch does not
.meas tran out_after_high find v(od) at=30.1u
.meas tran out_after_low find v(od) at=60.1u
.meas tran recovery_diff_mv param='(out_after_high-out_after_low)*1000'

* GAIN AFTER EACH OVERLOAD
.meas tran in_before_high find v(id) at=30.1u
.meas tran in_step_high find v(id) at=34.1u
.meas tran out_step_high find v(od) at=34.1u
.meas tran in_before_low find v(id) at=60.1u
.meas tran in_step_low find v(id) at=64.1u
.meas tran out_step_low find v(od) at=64.1u
.meas tran error_high_pct param='((out_step_high-out_after_high)/(in_step_high-in_before_high)/gain-1)*100'
.meas tran error_low_pct param='((out_step_low-out_after_low)/(in_step_low-in_before_low)/gain-1)*100'

* The worse of the two keeps its sign. A step that did not reach the inputs
* prints -100 %, so a shorted input cannot pass on the ratio of two small
* numbers.
.meas tran worse_pct param='abs(error_high_pct) > abs(error_low_pct) ? error_high_pct : error_low_pct'
.meas tran step_min param='min(in_step_high-in_before_high, in_step_low-in_before_low)'
.meas tran recovery_gain_error_pct param='step_min > 5m ? worse_pct : -100'

.control
set num_threads=1
.endc
.end
