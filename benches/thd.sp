Tanlix harmonic distortion at gain 2, 0.8 Vpp differential at 100 kHz
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 dc 1.65 sin(1.65 0.2 100k)
VINN inn_src 0 dc 1.65 sin(1.65 -0.2 100k)
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.control
set num_threads=1

* four periods after 20 us of settling, on a uniform grid for benches/thd.py,
* at the bench's 20 uA and with IREF 20 % low and 20 % high
foreach microamps 20 16 24
  let amps = $microamps*1e-6
  alter iref dc = $&amps
  tran 5n 60u 20u 5n
  linearize v(outp) v(outn)
  let vout = v(outp) - v(outn)
  set wr_singlescale
  set suffix = ".txt"
  if $microamps = 20
    wrdata thd_wave.txt vout
  else
    wrdata thd_wave_iref$microamps$suffix vout
  end
end
.endc
.end
