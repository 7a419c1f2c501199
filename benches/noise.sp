Tanlix input-referred noise at gain 16, source resistors noiseless
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VCMIN cmin 0 1.65
VDIF dif 0 0 ac 1
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k noisy=0
RSRCN inn_src inn 1k noisy=0

.include benches/drive.inc

.control
set num_threads=1
noise v(od) vdif lin 1 100k 100k
setplot noise1
let vn_nv = mean(inoise_spectrum) * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
