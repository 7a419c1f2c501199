Tanlix recovery from +1 V and -1 V differential overloads
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* +1 V from 10 to 20 us, -1 V from 40 to 50 us, 100 ns edges
VCMIN cmin 0 1.65
VDIF dif 0 pwl(0 0 10u 0 10.1u 1 20u 1 20.1u 0 40u 0 40.1u -1 50u -1 50.1u 0)
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.tran 20n 61u

* offset cancels in the difference, a latch does not
.meas tran out_after_high find v(od) at=30.1u
.meas tran out_after_low find v(od) at=60.1u
.meas tran recovery_diff_mv param='(out_after_high-out_after_low)*1000'

.control
set num_threads=1
.endc
.end
