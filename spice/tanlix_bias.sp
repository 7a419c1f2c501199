.subckt tanlix_bias IREF VCM AP AN CR UP UN SUMP SUMN VBPC IOTA ICMFB VDDA VSSA

* NMOS REFERENCE
* every NMOS mirror runs at 0.5 uA/um, L=4, so the sinks need only 0.1 V
XREF1 IREF IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* TAILS
* 150 uA each; common mode to the replica pair, so no cascode
XTAILP1 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XTAILP2 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XTAILP3 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XTAILN1 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XTAILN2 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XTAILN3 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6

* CENTRE-TAP SINK
* 90 uA, the sum of both drain sources; sits near 0.16 V at ss_cold
XCTR1 CR IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6
XCTR2 CR IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6

* PMOS REFERENCE, DEGENERATED
* 15 uA leg; the 36k / 12k ratio sets 45 uA in the outputs and keeps their
* noise and mismatch down to that of the resistors
XSNKP BPD IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.6 ps=60.6
XRDEG1 VDDA DEGREF VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRDEG2 DEGREF DEGREF2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRDEG3 DEGREF2 DEGREF3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRDEG4 DEGREF3 DEGREF4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRDEG5 DEGREF4 DEGREF5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRDEG6 DEGREF5 DEGREF6 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPREF DEGBP BPD DEGREF6 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 ad=8.7 as=8.7 pd=60.6 ps=60.6
XPREFC BPD BPC DEGBP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* cascode gate for the degenerated sources
* copy of an output leg with one more unit below its diode, so the cascodes
* leave the main devices 0.27 V
XRBC1 VDDA BCA VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBC2 BCA BCB VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPBC BCD BCD BCB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6
XRBC3 BCD BPC VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XSNKC BPC IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6

* DRAIN SOURCES AT SUMP, SUMN
XRSP1 VDDA DSP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRSP2 DSP1 DSP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XDSP DSP3 BPD DSP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6
XDSPC SUMP BPC DSP3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XRSN1 VDDA DSN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRSN2 DSN1 DSN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XDSN DSN3 BPD DSN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6
XDSNC SUMN BPC DSN3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6

* LEVEL-SHIFT FEEDS INTO UP, UN
* No cascode: UP follows the input up to 2.2 V, and the 12k degeneration
* already holds the current within 0.01 % over that swing.
XRFP1 VDDA FDP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRFP2 FDP1 FDP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XFDP UP BPD FDP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6
XRFN1 VDDA FDN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRFN2 FDN1 FDN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XFDN UN BPD FDN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2 ad=26.1 as=26.1 pd=180.6 ps=180.6

* LOAD CASCODE BIAS
* replica of the core's load cascode at its current density, with 0.3 V
* above it for the 50/4 load devices
XSNKL VBPC IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRLC1 VDDA LCA VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRLC2 LCA LCB VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRLC3 LCB LCC VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRLC4 LCC LCD VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRLC5 LCD LCE VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPLC VBPC VBPC LCE VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* OTA AND CMFB BIAS
* plain 10 uA mirror; these blocks only need a bias, not matching to R
XSNKO BPO IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPO BPO BPO VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOTA IOTA BPO VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPCMFB ICMFB BPO VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends tanlix_bias
