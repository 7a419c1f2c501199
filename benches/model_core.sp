Tanlix core transfer, R and trim step for the model, summing nodes held at a fixed voltage

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VCMIN cmin 0 1.65
VDIF dif 0 0
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

IREF 0 iref 20u
RIREF iref 0 10meg
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm 1k

* the OTA loop's virtual ground, at its operating point
VSUMP sump 0 1.665
VSUMN sumn 0 1.665

* OTA and CMFB bias currents into fixed voltages
VIOTA iota 0 1.0
VICMFB icmfb 0 1.0

XCORE inp inn sump sumn ap an up un cr shp shn shp shn loadp loadn errp errn 0 tanlix_core
XLOADP loadp errp vbpc vdda 0 tanlix_core_load
XLOADN loadn errn vbpc vdda 0 tanlix_core_load
XBIAS iref vcm nref nref ap an cr up un sump sumn vbpc iota icmfb vboost itrim vdda 0 tanlix_bias
XTRIM sump sumn itrim trim0 trim1 trim2 trim3 trim4 trim5 vddd vdda 0 tanlix_trim

.include benches/trim_lines.inc

.control
set num_threads=1
alter vdif dc = -0.025
op
let x = v(inp) - v(inn)
set vin_lo = "$&x"
let x = v(xcore.sp) - v(xcore.sn)
set vr_lo = "$&x"
let x = (i(vsump) - i(vsumn))/2
set isum_lo = "$&x"
alter vdif dc = 0.025
op
let transfer = (v(xcore.sp) - v(xcore.sn) - $vr_lo)/(v(inp) - v(inn) - $vin_lo)
let r_ohm = abs((v(xcore.sp) - v(xcore.sn) - $vr_lo)/((i(vsump) - i(vsumn))/2 - $isum_lo))
echo "core_transfer = $&transfer"
echo "core_r_ohm = $&r_ohm"
set r_ohm = "$&r_ohm"

* TRIM STEP
* the DAC's current into SUMP less that into SUMN, from code -32 to +31, times
* R/2 is the offset it takes off the input per code
alter vdif dc = 0
alter vcode dc = -32
op
let x = i(vsump) - i(vsumn)
set idiff_lo = "$&x"
alter vcode dc = 31
op
let trim_step_mv = 1000 * (i(vsump) - i(vsumn) - $idiff_lo) / 63 * $r_ohm / 2
echo "trim_step_mv = $&trim_step_mv"
.endc
.end
