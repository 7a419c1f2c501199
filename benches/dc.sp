Tanlix DC gain error and operating point
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VCMIN cmin 0 1.65
VDIF dif 0 0
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

* +/-0.4 V differential at the output
.dc VDIF {-0.4/gain} {0.4/gain} {0.4/gain}

.meas dc out_lo find v(od) at={-0.4/gain}
.meas dc out_hi find v(od) at={0.4/gain}
.meas dc in_lo find v(id) at={-0.4/gain}
.meas dc in_hi find v(id) at={0.4/gain}
.meas dc gain_error_pct param='((out_hi-out_lo)/(in_hi-in_lo)/gain-1)*100'

* share of the input that reaches R
.meas dc rp_lo find v(xdut.xcore.sp) at={-0.4/gain}
.meas dc rn_lo find v(xdut.xcore.sn) at={-0.4/gain}
.meas dc rp_hi find v(xdut.xcore.sp) at={0.4/gain}
.meas dc rn_hi find v(xdut.xcore.sn) at={0.4/gain}
.meas dc r_transfer param='(rp_hi-rn_hi-rp_lo+rn_lo)/(in_hi-in_lo)'

.control
set num_threads=1
.endc
.end
