* Common-mode feedback of the OTA outputs, and the summing-node bleed.
* ICMFB takes 10 uA sourced by tanlix_bias. VCMC drives the OTA's first-stage
* PMOS loads as the output of a PMOS mirror: when the output common mode
* rises, VCMC falls, the loads pull the first stage up and the PMOS second
* stage turns down.
.subckt tanlix_cmfb OUTP OUTN SENP SENN VCM VCMC ICMFB VDDA VSSA

* OUTPUT COMMON-MODE SENSE
* about 200 kOhm a side, so the gain-2 string still dominates the load
XRSP1 OUTP SP1 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSP2 SP1 CMS VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSN1 OUTN SN1 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSN2 SN1 CMS VSSA sky130_fd_pr__res_high_po w=0.69 l=100
* feed-forward across the sense resistors cancels the pole at CMS
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ERROR AMPLIFIER
* 10 uA diode, tail 20 uA
XBD ICMFB ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL1 CT ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS pair, inputs near 1.65 V
XEA1 VCMC CMS CT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XEA2 EAD VCM CT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* diode loads; the VCMC diode is half an OTA load, so 10 uA here gives
* the 20 uA that each OTA load must carry at balance
XDA VCMC VCMC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDB EAD EAD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SUMMING-NODE BLEED
* Rb, 48 kOhm of eight units from each sense node to VCM: the only DC path
* that defines the summing nodes' common mode when the string is idle
XRBP1 SENP BP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP2 BP1 BP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP3 BP2 BP3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP4 BP3 BP4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP5 BP4 BP5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP6 BP5 BP6 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP7 BP6 BP7 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP8 BP7 VCM VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN1 SENN BN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN2 BN1 BN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN3 BN2 BN3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN4 BN3 BN4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN5 BN4 BN5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN6 BN5 BN6 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN7 BN6 BN7 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN8 BN7 VCM VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

.ends tanlix_cmfb
