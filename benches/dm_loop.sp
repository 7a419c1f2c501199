Tanlix differential loop gain by Tian's method at the OTA inputs
.include benches/open_loops.inc

* other loops closed, this one opened between string and OTA
VJCM vcmc cmota 0
VJRGP shp rgp 0
VJRGN shn rgn 0
VJREF nref nsense 0
VJBOOST ocg cgt 0
VJBUF vcmb vcmbs 0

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
ac dec 20 1 1g
let tv = -(v(senp)-v(senn))/(v(otap)-v(otan))
alter VTP ac = 0
alter VTN ac = 0
alter ITP ac = 0.5
alter ITN ac = -0.5
ac dec 20 1 1g
let ti = -(i(vsap)-i(vsan))/(i(vtp)-i(vtn))
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* CURVE FOR benches/loop_margin.py AND THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata dm_loop_gain.txt loop_db loop_deg
.endc
.end
