Tanlix supply power at rest, from a transient
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.param gain=2

.tran 50n 20u

* the reference current is the bench's, not the macro's
.meas tran ia avg i(vdda) from=10u to=20u
.meas tran id avg i(vddd) from=10u to=20u
.meas tran power_mw param='-(ia*vdd+id*vddd)*1000'

.control
set num_threads=1
.endc
.end
