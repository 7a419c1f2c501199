Tanlix OTA open loop for the model, loaded by the gain-16 string, the CMFB and 2 pF

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
ESEL3 sel3 0 vddd 0 1
ESEL4 sel4 0 0 0 0

IREF 0 iref 20u
RIREF iref 0 10meg
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm 1k

* inputs at the loop's operating point, the string's far end free
VCMIN cmin 0 1.665
VID id 0 0 ac 1
EVIP ip cmin id 0 0.5
EVIN in cmin id 0 -0.5

* the core's side of the bias into fixed voltages
VAP ap 0 0.6
VAN an 0 0.6
VCR cr 0 0.3
VUP up 0 1.95
VUN un 0 1.95
VBSP bsump 0 1.665
VBSN bsumn 0 1.665

XBIAS iref vcm nref nref ap an cr up un bsump bsumn vbpc iota icmfb vboost vdda vdda 0 tanlix_bias
XOTA ip in outp outn vcmc iota vboost ocg ocg vdda 0 tanlix_ota
XCMFB outp outn senp senn vcm vcmc icmfb vcmb vcmb vdda 0 tanlix_cmfb
XRL outp outn sump sumn senp senn sel0 sel1 sel2 sel3 sel4 vddd vdda 0 tanlix_rl_array

CLOADP outp 0 2p
CLOADN outn 0 2p

* WIRE LOADS, AS IN TANLIX
CWSUMP sump 0 40f
CWSUMN sumn 0 40f
CWSENP senp 0 30f
CWSENN senn 0 30f
CWOUTP outp 0 60f
CWOUTN outn 0 60f
CWVCMC vcmc 0 20f

.control
set num_threads=1
ac dec 20 10 1g
let a = (v(outp) - v(outn))/(v(ip) - v(in))
let a_db = db(a)
let beta = mag((v(senp) - v(senn))/(v(outp) - v(outn)))
let a0_db = -1000
let fu_hz = -1
meas ac a0_db find a_db at=10
meas ac fu_hz when a_db=0 fall=1
let beta16 = -1
meas ac beta16 find beta at=10
let a0 = 10^(a0_db/20)
echo "ota_a0 = $&a0"
echo "ota_fu_hz = $&fu_hz"
echo "ota_beta16 = $&beta16"
.endc
.end
