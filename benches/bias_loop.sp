Tanlix VCM reference loop gain by Tian's method at the amplifier input
.param gain=16

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

IREF 0 iref 20u
RIREF iref 0 10meg
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm 1k
ESEL0 sel0 0 vddd 0 {gain == 2 ? 1 : 0}
ESEL1 sel1 0 vddd 0 {gain == 4 ? 1 : 0}
ESEL2 sel2 0 vddd 0 {gain == 8 ? 1 : 0}
ESEL3 sel3 0 vddd 0 {gain == 16 ? 1 : 0}
CLOADP outp 0 2p
CLOADN outn 0 2p

* the macro's wiring, with the loop opened between the string top and the
* reference amplifier's input
XCORE inp inn sump sumn ap an up un cr vbpc shp shn shp shn vdda 0 tanlix_core
XBIAS iref vcm nref nsense ap an cr up un sump sumn vbpc iota icmfb vboost vdda 0 tanlix_bias
XOTA senn senp outp outn vcmc iota vboost ocg ocg vdda 0 tanlix_ota
XCMFB outp outn senp senn vcm vcmc icmfb vdda 0 tanlix_cmfb
XRL outp outn sump sumn senp senn sel0 sel1 sel2 sel3 vddd vdda 0 tanlix_rl_array
CWSUMP sump 0 40f
CWSUMN sumn 0 40f
CWSENP senp 0 30f
CWSENN senn 0 30f
CWOUTP outp 0 60f
CWOUTN outn 0 60f
CWCR cr 0 20f
CWVCMC vcmc 0 20f
CWELLP shp 0 135f
CWELLN shn 0 135f

* PROBE
VSA nref jun dc 0
VT jun nsense dc 0 ac 1
IT 0 jun dc 0 ac 0

.control
set num_threads=1
ac dec 20 100 1g
let tv = -v(nref)/v(nsense)
alter VT ac = 0
alter IT ac = 1
ac dec 20 100 1g
let ti = -i(vsa)/i(vt)
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
* A failed meas leaves its vector as it was, so each one starts from a value
* that fails the check below. The phase at 100Hz must lie between 0 and
* -360 deg: a loop that starts at a positive phase has the wrong sign at DC,
* and its margin would read near 360 deg.
let dc_gain_db = -1000
let start_deg = -1000
let crossover_hz = -1
let phase_deg = -1000
meas ac dc_gain_db find loop_db at=100
meas ac start_deg find loop_deg at=100
meas ac crossover_hz when loop_db=0 fall=1
if crossover_hz gt 0
  meas ac phase_deg find loop_deg at=crossover_hz
end
let pm = phase_deg + 180
let crossover = crossover_hz/1e6
if (crossover_hz gt 0) and (phase_deg gt -999) and (dc_gain_db gt 0) and (start_deg lt 0) and (start_deg gt -360) and (phase_deg lt 0)
  echo "pm_deg = $&pm"
  echo "crossover_mhz = $&crossover"
else
  echo "loop-gain measurement failed or the loop is not negative feedback, no figures printed"
end
.endc
.end
