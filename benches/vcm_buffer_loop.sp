Tanlix bleed return buffer loop gain by Tian's method at the buffer input
.param gain=16

.include benches/open_loops.inc

* other loops closed, this one opened between the buffer's output and its
* own input
VJSENP senp otap 0
VJSENN senn otan 0
VJCM vcmc cmota 0
VJRGP shp rgp 0
VJRGN shn rgn 0
VJREF nref nsense 0
VJBOOST ocg cgt 0

* PROBE
VSA vcmb jun dc 0
VT jun vcmbs dc 0 ac 1
IT 0 jun dc 0 ac 0

.control
set num_threads=1
ac dec 20 1 1g
let tv = -v(vcmb)/v(vcmbs)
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
wrdata vcm_buffer_loop_gain.txt loop_db loop_deg
.endc
.end
