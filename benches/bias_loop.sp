Tanlix VCM reference loop gain by Tian's method at the amplifier input
.param gain=16

.include benches/open_loops.inc

* other loops closed, this one opened between the string top and the
* reference amplifier's input
VJSENP senp otap 0
VJSENN senn otan 0
VJCM vcmc cmota 0
VJRGP shp rgp 0
VJRGN shn rgn 0
VJBOOST ocg cgt 0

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
