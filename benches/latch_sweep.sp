Tanlix forward and backward DC sweep to +/-1.2 V differential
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

.control
set num_threads=1
dc vdif -1.2 1.2 0.01
let forward = v(od)
let forward_r = v(xdut.xcore.sp) - v(xdut.xcore.sn)
dc vdif 1.2 -1.2 -0.01
let backward = v(od)
let backward_r = v(xdut.xcore.sp) - v(xdut.xcore.sn)

* the backward sweep holds the same points in reverse order
let points = length(dc1.forward)
let last = points - 1
let worst = 0
let worst_r = 0
let index = 0
while index < points
  let gap = abs(dc1.forward[index] - backward[last - index])
  let gap_r = abs(dc1.forward_r[index] - backward_r[last - index])
  if gap gt worst
    let worst = gap
  end
  if gap_r gt worst_r
    let worst_r = gap_r
  end
  let index = index + 1
end
let hysteresis = worst*1000
let hysteresis_r = worst_r*1000
let swing = vecmax(abs(dc1.forward))
echo "hysteresis_mv = $&hysteresis"
echo "r_hysteresis_mv = $&hysteresis_r"
echo "largest_output_v = $&swing"
.endc
.end
