Tanlix input stage local loop gain by Tian's method at the replica gates
.include benches/open_loops.inc

* other loops closed, each local loop opened at the replica gate
VJSENP senp otap 0
VJSENN senn otan 0
VJCM vcmc cmota 0
VJREF nref nsense 0
VJBOOST ocg cgt 0
VJBUF vcmb vcmbs 0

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
ac dec 40 1 3g
let tv = -v(shp)/v(rgp)
alter VTP ac = 0
alter ITP ac = 1
ac dec 40 1 3g
let ti = -i(vsap)/i(vtp)
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
set wr_singlescale
set wr_vecnames
wrdata core_loop_gain_p.txt loop_db loop_deg

* SIDE N
alter ITP ac = 0
alter VTN ac = 1
ac dec 40 1 3g
let tv = -v(shn)/v(rgn)
alter VTN ac = 0
alter ITN ac = 1
ac dec 40 1 3g
let ti = -i(vsan)/i(vtn)
let tvc = ac3.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
wrdata core_loop_gain_n.txt loop_db loop_deg
.endc
.end
