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

* OTA OPERATING POINT AT ZERO INPUT
.meas dc ota_vip find v(xdut.senp) at=0
.meas dc ota_vin find v(xdut.senn) at=0
.meas dc ota_tail find v(xdut.xota.tail) at=0
.meas dc ota_x1p find v(xdut.xota.x1p) at=0
.meas dc ota_x1n find v(xdut.xota.x1n) at=0
.meas dc ota_mzp find v(xdut.xota.mzp) at=0
.meas dc ota_mzn find v(xdut.xota.mzn) at=0
.meas dc ota_vop find v(outp) at=0
.meas dc ota_von find v(outn) at=0
.meas dc ota_vcmc find v(xdut.vcmc) at=0
.meas dc ota_ibias find v(xdut.iota) at=0

* CORE HEADROOM AT ZERO INPUT
.meas dc core_ap find v(xdut.ap) at=0
.meas dc core_sump find v(xdut.sump) at=0
.meas dc core_cr find v(xdut.cr) at=0

.control
set num_threads=1
.endc
.end
