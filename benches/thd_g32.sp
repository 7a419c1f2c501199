Tanlix harmonic distortion at gain 32, 50 mVpp differential at 100 kHz
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 dc 1.65 sin(1.65 12.5m 100k)
VINN inn_src 0 dc 1.65 sin(1.65 -12.5m 100k)
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.control
set num_threads=1

* four periods after 20 us of settling, on a uniform grid for benches/thd.py
tran 5n 60u 20u 5n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata thd_g32_wave.txt vout
.endc
.end
