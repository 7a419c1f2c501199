Body effect of the input device as a plain source follower
* A 2 x 100/1 input device at the core's 52 uA, bulk at VSSA, gate moved
* 0.1 V about 1.65 V. The source moves by 1/(1 + gmb/gm) of the gate, which
* is the gain error that a degenerated pair with R on its source nodes keeps.

VDDA vdda 0 {vdd}
VG g 0 1.65
XM1 vdda g a 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XM2 vdda g a 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
IBIAS a 0 52u

.control
set num_threads=1
dc vg 1.6 1.7 0.1
let transfer = (v(a)[1] - v(a)[0]) / 0.1
let eta = 1/transfer - 1
let shortfall_pct = (transfer - 1)*100
echo "follower_transfer = $&transfer"
echo "eta = $&eta"
echo "follower_error_pct = $&shortfall_pct"
.endc
.end
