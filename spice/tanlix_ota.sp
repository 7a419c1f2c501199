* Two-stage Miller fully differential OTA.
* VOP - VON = +A (VIP - VIN). IBIAS takes 10 uA sourced by tanlix_bias.
* VCMC, from tanlix_cmfb, sets the gate of the first-stage PMOS loads, so the
* common-mode loop runs through both stages and the Miller capacitors.
.subckt tanlix_ota VIP VIN VOP VON VCMC IBIAS VBOOST CG CGT VDDA VSSA

* BIAS
* 10 uA diode; L=1 matches the tail and the output sinks
XBD IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FIRST STAGE
* Tail of about 44 uA under a regulated cascode. A plain tail lets the input
* common mode, which follows the outputs through the string, steer the first
* stage.
* That inner loop has a gain above one, so the OTA's own common mode has a
* right-half-plane pole and the common-mode loop gain changes sign at DC. The
* g5v0d10v5 devices have poor gds below 0.4 V, so a plain cascode in the 0.6 V
* left under the pair is not enough.
XTAIL1 TS IBIAS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=19 l=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XTAIL2 TAIL CGT TS VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* booster: common gate at the density of the VBOOST diode in tanlix_bias,
* so TS sits at that leg's fixed I R drop less XBST's body effect, near
* 0.38 V; folded through XBSP and XBSL so that TS rising pulls CG down. CG
* and CGT are joined one level up, so that a testbench can break the loop.
XBST BP VBOOST TS VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBSN CG IBIAS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 uA
XBSP BP BP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBSL CG BP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS pair near weak inversion at 20 uA each for gm, inputs near 1.65 V;
* VIP pulls X1P down, so the PMOS second stage lifts VOP
XIN1 X1P VIP TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XIN2 X1N VIN TAIL VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* PMOS loads, 20 uA each, gate from the common-mode loop; L=2 for gain
XLD1 X1N VCMC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLD2 X1P VCMC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SECOND STAGE
* PMOS common source, 150 uA: drives the gain-2 string (12 kOhm to the
* virtual ground) and 2 pF with 0.4 V peak per side
XCSP VOP X1P VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCSN VON X1N VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* fixed NMOS sinks, 15 times the diode
XSKP1 VOP IBIAS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XSKN1 VON IBIAS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* MILLER COMPENSATION
* nulling resistor near 1/gm of the second stage moves the zero out
XRZP X1P MZP VSSA sky130_fd_pr__res_high_po w=2.85 l=10
XRZN X1N MZN VSSA sky130_fd_pr__res_high_po w=2.85 l=10
XCCP MZP VOP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCN MZN VON sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends tanlix_ota
