Tanlix differential loop gain by Tian's method at the OTA inputs
.include benches/open_loops.inc

* other loops closed, this one opened between string and OTA
VJCM vcmc cmota 0
VJRGP shp rgp 0
VJRGN shn rgn 0
VJREF nref nsense 0
VJBOOST ocg cgt 0

* PROBE
* sense sources on the string side, injection towards the OTA side
VSAP senp junp dc 0
VSAN senn junn dc 0
VTP junp otap dc 0 ac 0.5
VTN junn otan dc 0 ac -0.5
ITP 0 junp dc 0 ac 0
ITN 0 junn dc 0 ac 0

.control
set num_threads=1
ac dec 20 1k 1g
let tv = -(v(senp)-v(senn))/(v(otap)-v(otan))
alter VTP ac = 0
alter VTN ac = 0
alter ITP ac = 0.5
alter ITN ac = -0.5
ac dec 20 1k 1g
let ti = -(i(vsap)-i(vsan))/(i(vtp)-i(vtn))
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
* A failed meas leaves its vector as it was, so each one starts from a value
* that fails the check below. The phase at 1kHz must lie between 0 and
* -360 deg: a loop that starts at a positive phase has the wrong sign at DC,
* and its margin would read near 360 deg.
let dc_gain_db = -1000
let start_deg = -1000
let crossover_hz = -1
let phase_deg = -1000
meas ac dc_gain_db find loop_db at=1k
meas ac start_deg find loop_deg at=1k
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

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata dm_loop_gain.txt loop_db loop_deg
.endc
.end
