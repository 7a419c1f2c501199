* Each side is a local loop. The input and replica devices share the source
* node, so the body effect drops out of their difference, and the shunt
* device moves SP until the replica carries the input device's current.
* XSHP is the only path from SUMP into the side, so SUMP carries exactly the
* current of R. The level shifter drains into AP, so its Vsd carries no signal.
.subckt tanlix_core INP INN SUMP SUMN AP AN UP UN CR VBPC SHP SHN RGP RGN VDDA VSSA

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

* cascoded mirror load, long L for matching
* 100 wide keeps Vsat near 0.3 V, so the cascode on ERRP stays saturated
* at the ss_hot gain-2 peaks
XLDP1 LDAP LOADP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDCP1 LOADP VBPC LDAP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XLDP2 LDBP LOADP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDCP2 ERRP VBPC LDBP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* dominant pole and zero of the local loop
* The zero, near 55 MHz at tt, gives back the phase that the mirror pole takes
* at crossover. Six units in parallel keep the loop gain above the zero below
* -8 dB, so the loop does not cross 0 dB again there. A larger capacitor
* instead costs 8 dB of THD at gain 2.
XCOMPP NULLP VSSA sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XNULLP1 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLP2 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLP3 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLP4 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLP5 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLP6 ERRP NULLP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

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
XFEEDP UP SHP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

* SIDE N
XINN1 DINN INN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XINN2 DINN INN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPN1 DREPN RGN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XREPN2 DREPN RGN AN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

XCINN LOADN UN DINN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XCREPN ERRN UN DREPN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6

XLDN1 LDAN LOADN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDCN1 LOADN VBPC LDAN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XLDN2 LDBN LOADN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDCN2 ERRN VBPC LDBN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

XCOMPN NULLN VSSA sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XNULLN1 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLN2 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLN3 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLN4 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLN5 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULLN6 ERRN NULLN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

XSHN SUMN ERRN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

XSHIFTN1 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN2 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN3 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSHIFTN4 AN SN SHN SHN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XFEEDN UN SHN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

* GAIN RESISTOR
* two units of the feedback string, centre tap to the common-mode sink
XRP SP CR VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRN CR SN VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

.ends tanlix_core
