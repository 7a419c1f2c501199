* Each side is a local loop. The input and replica devices share the source
* node, so the body effect drops out of their difference, and the shunt
* device moves SP until the replica carries the input device's current.
* XSHP is the only path from SUMP into the side, so SUMP carries exactly the
* current of R. The level shifter drains into AP, so its Vsd carries no signal.
* This cell holds the matched devices, drawn about one common centre in
* layout/core.py. Each side's mirror load and compensation are in
* tanlix_core_load.
.subckt tanlix_core INP INN SUMP SUMN AP AN UP UN CR SHP SHN RGP RGN LOADP LOADN ERRP ERRN VSSA

* SIDE P
* input and replica devices share AP, so the body effect cancels
* 200/1 each for 0.8 mV pair offset sigma
XINP1 DINP INP AP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XINP2 DINP INP AP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPP1 DREPP RGP AP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPP2 DREPP RGP AP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* cascodes, gates 0.3 V above the input so the pair Vds tracks the source node
XCINP LOADP UP DINP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCREPP ERRP UP DREPP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

* shunt device
* the only path from SUMP into the side, so SUMP carries the current of R
* 100/0.5 holds ERRP near 2.0 V at 80 uA on the gain-2 peaks
XSHP SUMP ERRP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* level shift from the replica gate down to SP
* The drain returns to the source node, so its Vsd follows the input and its
* Vsg carries no input signal. Wells are tied to SHP.
XSHIFTP1 AP SP SHP SHP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTP2 AP SP SHP SHP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTP3 AP SP SHP SHP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTP4 AP SP SHP SHP sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* shifter feed, one unit in two pieces
XFEEDP1 UP FEEDP VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XFEEDP2 FEEDP SHP VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65

* SIDE N
XINN1 DINN INN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XINN2 DINN INN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPN1 DREPN RGN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPN2 DREPN RGN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

XCINN LOADN UN DINN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCREPN ERRN UN DREPN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

XSHN SUMN ERRN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

XSHIFTN1 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN2 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN3 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN4 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

XFEEDN1 UN FEEDN VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XFEEDN2 FEEDN SHN VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65

* GAIN RESISTOR
* Two half-length pieces a side, the same piece as the feedback string, so
* RL/R is a ratio of piece counts with the heads included. Centre tap to the
* common-mode sink.
XRP1 SP RMIDP VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRP2 RMIDP CR VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRN1 CR RMIDN VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRN2 RMIDN SN VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65

.ends tanlix_core
