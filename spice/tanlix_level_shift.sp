* Ratioed stage, so ON rests low (tap open, trim bit clear) whenever VDDD or
* IN is low. The load draws 1 to 3 uA only while IN is high.
.subckt tanlix_level_shift IN VDDD ON ONB VDDA VSSA
XN_in PULL IN STACK VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.6 V overdrive at 1.62 V still beats the load tenfold
XN_supply STACK VDDD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ignores IN while VDDD is down
XP_load PULL VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weakest practical load

* output buffers
XP_on ON PULL VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_on ON PULL VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP_onb ONB ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_onb ONB ON VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tanlix_level_shift
