Tanlix DC gain at one gain, the transistor reference for the model
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* The input is half of the 0.8 V differential output full scale, either way,
* as the dc bench takes its gain error. VSIDE sets the sign.
VCMIN cmin 0 1.65
VSIDE side 0 0
EDIF dif 0 side 0 {0.4/gain}
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.control
set num_threads=1
alter vside dc = -1
op
let x = v(od)
set out_lo = "$&x"
let x = v(id)
set in_lo = "$&x"
alter vside dc = 1
op
let gain = (v(od) - $out_lo)/(v(id) - $in_lo)
echo "circuit_gain = $&gain"
.endc
.end
