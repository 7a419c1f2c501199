Tanlix forward and backward sweep to +/-1.2 V differential
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* A slow transient ramp, because the sign-off runs solve every .dc point
* afresh with gmin stepping, so a .dc sweep keeps no state and cannot show a
* latch. 0.1 mV/us, down to -1.2 V, up to +1.2 V and back down: at 1 mV/us
* the output's recovery from saturation at gain 16 reads as 26 mV of
* hysteresis, at 0.1 mV/us as 0.8 mV.
VCMIN cmin 0 1.65
VDIF dif 0 pwl(0 0 12m -1.2 36m 1.2 60m -1.2)
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.control
set num_threads=1
tran 100u 60m 0 10u
linearize v(dif) v(od) v(xdut.xcore.sp) v(xdut.xcore.sn)
let r_across = v(xdut.xcore.sp) - v(xdut.xcore.sn)

* 601 points: 120 to 360 rise, 360 to 600 fall, 10 mV apart
let points = length(v(dif))
if points = 601
  let up_in = v(dif)[120,360]
  let down_in = v(dif)[600,360]
  let up = v(od)[120,360]
  let down = v(od)[600,360]
  let up_r = r_across[120,360]
  let down_r = r_across[600,360]
  if vecmax(abs(up_in - down_in)) lt 1e-6
    let hysteresis = vecmax(abs(up - down))*1000
    let hysteresis_r = vecmax(abs(up_r - down_r))*1000
    let swing = vecmax(abs(up))
    echo "hysteresis_mv = $&hysteresis"
    echo "r_hysteresis_mv = $&hysteresis_r"
    echo "largest_output_v = $&swing"
  else
    echo "latch_sweep: the two ramps do not meet at equal inputs, no figures printed"
  end
else
  echo "latch_sweep: the ramp was not sampled as planned, no figures printed"
end
.endc
.end
