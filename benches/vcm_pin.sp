Tanlix VCM pin current at zero input and at both full-scale peaks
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

* full-scale differential peak of the selected gain, as a node the control
* block can read
VFULL full_node 0 {0.8/gain}
RFULL full_node 0 1meg

.control
set num_threads=1
op
let x = v(full_node)
set full = "$&x"
let x = -v(full_node)
set minus_full = "$&x"

* CURRENT INTO THE PIN
* the reference source's current with its sign turned; each figure starts
* from a value that fails, because a failed let keeps the old one
let pin_na = 1e6
let pin_na = -i(vcmref)*1e9
echo "vcm_pin_na = $&pin_na"
alter vdif dc = $full
op
let pin_high_na = 1e6
let pin_high_na = -i(vcmref)*1e9
echo "vcm_pin_high_na = $&pin_high_na"
alter vdif dc = $minus_full
op
let pin_low_na = 1e6
let pin_low_na = -i(vcmref)*1e9
echo "vcm_pin_low_na = $&pin_low_na"
.endc
.end
