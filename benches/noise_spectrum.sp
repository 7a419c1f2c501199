Tanlix input-referred noise density over frequency at gain 16, source resistors noiseless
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
noise v(od) vdif dec 10 100 10meg
setplot noise1

* ten points a decade from 100 Hz, so point 30 is the noise bench's 100 kHz
let point_hz = frequency[30]
if abs(point_hz - 100e3) lt 1
  let vn_nv = inoise_spectrum[30] * 1e9
  echo "vn_nv = $&vn_nv"
else
  echo "no point at 100 kHz, no figure printed"
end

set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
