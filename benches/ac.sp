Tanlix closed-loop bandwidth
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VCMIN cmin 0 1.65
VDIF dif 0 0 ac 1
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.ac dec 40 10k 200meg

.control
set num_threads=1
run
meas ac gain_db find vdb(od) at=10k
let thr = gain_db - 3
meas ac bw_hz when vdb(od)=$&thr fall=1
meas ac peak_db max vdb(od)
let bw_mhz = bw_hz / 1e6
let peaking_db = peak_db - gain_db
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* CURVE FOR THE DATASHEET
let response_db = vdb(od)
let response_deg = cph(v(od))*180/pi
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt response_db response_deg
.endc
.end
