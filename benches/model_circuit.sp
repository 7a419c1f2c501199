Tanlix DC gain at gain 16, the transistor reference for the model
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

* half of the 0.8 V differential full scale at gain 16, either way, as the
* dc bench takes its gain error
.control
set num_threads=1
alter vdif dc = -0.025
op
let x = v(od)
set out_lo = "$&x"
let x = v(id)
set in_lo = "$&x"
alter vdif dc = 0.025
op
let gain = (v(od) - $out_lo)/(v(id) - $in_lo)
echo "circuit_gain16 = $&gain"
.endc
.end
