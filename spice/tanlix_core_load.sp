* Mirror load and compensation of one side of the core's local loop.
.subckt tanlix_core_load LOAD ERR VBPC VDDA VSSA

* cascoded mirror load, long L for matching
* 100 wide keeps Vsat near 0.3 V, so the cascode on ERR stays saturated
* at the ss_hot gain-2 peaks
XLD1 LDA LOAD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDC1 LOAD VBPC LDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XLD2 LDB LOAD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XLDC2 ERR VBPC LDB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* dominant pole and zero of the local loop
* The zero, near 55 MHz at tt, gives back the phase that the mirror pole takes
* at crossover. Six units in parallel keep the loop gain above the zero below
* -8 dB, so the loop does not cross 0 dB again there. A larger capacitor
* instead costs 8 dB of THD at gain 2.
XCOMP COMP VSSA sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XNULL1 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULL2 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULL3 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULL4 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULL5 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNULL6 ERR COMP VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
.ends tanlix_core_load
