Tanlix input-referred offset, inputs at common mode
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

VGAIN gain_node 0 {gain}
RGAIN gain_node 0 1meg

.control
set num_threads=1
op
let out_v = v(od)
let vos_mv = v(od) / @vgain[dc] * 1000
echo "out_v = $&out_v"
echo "vos_mv = $&vos_mv"
.endc
.end
