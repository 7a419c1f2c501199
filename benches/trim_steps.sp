Tanlix offset at every trim code, at the corner
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

EVOS vos 0 od 0 {1000 / gain}

* KLU solves these operating points about a sixth faster than Sparse and
* gives the same figures. No bench that runs .noise takes it.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc VCODE -32 31 1
wrdata trim_steps.txt v(vos)
.endc
.end
