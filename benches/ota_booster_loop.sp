Tanlix OTA tail booster loop gain by Tian's method at the cascode gate
.param gain=16

.include benches/open_loops.inc

* other loops closed, this one opened between the booster's output and
* the OTA tail cascode's gate
VJSENP senp otap 0
VJSENN senn otan 0
VJCM vcmc cmota 0
VJRGP shp rgp 0
VJRGN shn rgn 0
VJREF nref nsense 0
VJBUF vcmb vcmbs 0

* PROBE
VSA ocg jun dc 0
VT jun cgt dc 0 ac 1
IT 0 jun dc 0 ac 0

.control
set num_threads=1
ac dec 20 1 1g
let tv = -v(ocg)/v(cgt)
alter VT ac = 0
alter IT ac = 1
ac dec 20 1 1g
let ti = -i(vsa)/i(vt)
let tvc = ac1.tv
let loop = (tvc*ti - 1)/(tvc + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi

* CURVE FOR benches/loop_margin.py
set wr_singlescale
set wr_vecnames
wrdata ota_booster_loop_gain.txt loop_db loop_deg
.endc
.end
