Tanlix input stage local loop gain by Tian's method at the replica gates
.include benches/open_loops.inc

* other loops closed, each local loop opened at the replica gate
VJSENP senp otap 0
VJSENN senn otan 0
VJCM vcmc cmota 0
VJREF nref nsense 0
VJBOOST ocg cgt 0

* PROBE
* sense sources on the shifter side, injection towards the replica gate
VSAP shp junp dc 0
VSAN shn junn dc 0
VTP junp rgp dc 0 ac 1
VTN junn rgn dc 0 ac 0
ITP 0 junp dc 0 ac 0
ITN 0 junn dc 0 ac 0

.control
set num_threads=1

* SIDE P
ac dec 40 1k 3g
let tv = -v(shp)/v(rgp)
alter VTP ac = 0
alter ITP ac = 1
ac dec 40 1k 3g
let ti = -i(vsap)/i(vtp)
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* A failed meas leaves its vector as it was, so each one starts from a value
* that fails the check below. The loop must also be negative feedback at 1 kHz,
* because a sign error would show as a margin above 180 deg.
let gain_p_db = -1000
let start_p_deg = -1000
let crossover_p_hz = -1
let phase_p_deg = -1000
meas ac gain_p_db find loop_db at=1k
meas ac start_p_deg find loop_deg at=1k
meas ac crossover_p_hz when loop_db=0 fall=1
if crossover_p_hz gt 0
  meas ac phase_p_deg find loop_deg at=crossover_p_hz
end
let pm_p = phase_p_deg + 180
let ok_p = (crossover_p_hz gt 0) and (phase_p_deg gt -999) and (gain_p_db gt 0) and (abs(start_p_deg) lt 90)

* SIDE N
alter ITP ac = 0
alter VTN ac = 1
ac dec 40 1k 3g
let tv = -v(shn)/v(rgn)
alter VTN ac = 0
alter ITN ac = 1
ac dec 40 1k 3g
let ti = -i(vsan)/i(vtn)
let tvc = ac3.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

let gain_n_db = -1000
let start_n_deg = -1000
let crossover_n_hz = -1
let phase_n_deg = -1000
meas ac gain_n_db find loop_db at=1k
meas ac start_n_deg find loop_deg at=1k
meas ac crossover_n_hz when loop_db=0 fall=1
if crossover_n_hz gt 0
  meas ac phase_n_deg find loop_deg at=crossover_n_hz
end
let pm_n = phase_n_deg + 180
let ok_n = (crossover_n_hz gt 0) and (phase_n_deg gt -999) and (gain_n_db gt 0) and (abs(start_n_deg) lt 90)

* WORSE SIDE
if (ac2.ok_p gt 0) and (ok_n gt 0)
  let pm_p_deg = ac2.pm_p
  let pm_n_deg = pm_n
  if pm_p_deg lt pm_n_deg
    let pm_deg = pm_p_deg
    let crossover_mhz = ac2.crossover_p_hz/1e6
    let dc_gain_db = ac2.gain_p_db
  else
    let pm_deg = pm_n_deg
    let crossover_mhz = crossover_n_hz/1e6
    let dc_gain_db = gain_n_db
  end
  echo "pm_deg = $&pm_deg"
  echo "pm_p_deg = $&pm_p_deg"
  echo "pm_n_deg = $&pm_n_deg"
  echo "crossover_mhz = $&crossover_mhz"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "core_loop: a loop-gain measurement failed, no figures printed"
end
.endc
.end
