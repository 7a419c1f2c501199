Tanlix input-referred offset, inputs at common mode
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

* three points about 1.65 V, since find needs an interval
.dc VINP 1.649 1.651 0.001
.meas dc out_v find v(od) at=1.65
.meas dc vos_mv param='out_v/gain*1000'

.control
set num_threads=1
.endc
.end
