* Two references. IREF sets the currents that flow through transistors alone
* (tails, OTA and CMFB bias, core load cascode gate). Every current whose I R
* drop sets a headroom (drain sources, feeds, centre-tap sink, OTA booster
* gate) is a copy of VCM across 22 half-length res_high_po pieces, so B R/2 and
* F Rfeed stay at 0.30 V over IREF and the resistor corner.
.subckt tanlix_bias IREF VCM NREF NSENSE AP AN CR UP UN SUMP SUMN VBPC IOTA ICMFB VBOOST ITRIM VDDA VSSA

* IREF REFERENCE
* Sooch cascode: main and cascode share one gate, so every copy's main device
* sits at the reference's drain voltage and the ratio holds
XREFT IREF IREF NX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6 ; wide, so NX sits near the main device's Vdsat
XREFB NX IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* TAILS
* 150 uA each, long channel and uncascoded under the 1.65 V input
XTAILP1 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILP2 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILP3 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILP4 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILP5 AP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILN1 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILN2 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILN3 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILN4 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6
XTAILN5 AN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=4 ad=14.5 as=14.5 pd=100.6 ps=100.6

* IREF COPIES, 10 uA EACH
XSPRT PRD IREF SPRX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSPRB SPRX IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XSLCT VBPC IREF SLCX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSLCB SLCX IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* OTA AND CMFB BIAS
* PMOS Sooch pair, 10 uA out of each
XPRB PRX PRD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPRT PRD PRD PRX VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPOB POX PRD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPOT IOTA PRD POX VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XPCB PCX PRD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPCT ICMFB PRD PCX VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6

* CORE LOAD CASCODE GATE
* weak diode, a Vsat and a margin below the load cascode's Vsg
XDLC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* VCM REFERENCE
* The amplifier holds NREF at VCM, so the 22 pieces carry VCM/(22 Rp), about
* 24.5 uA. Its input NSENSE is a port of its own, joined to NREF one level up,
* so that a testbench can break the loop there. BPD is a slow node: every
* degenerated PMOS gate hangs on it, and CBPD to VDDA makes it the dominant
* pole and keeps Vsg steady against VDDA.
XAT AT IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 ; 1 uA, low gm for a slow loop
XA1 AD NSENSE AT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XA2 BPD VCM AT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
XAL1 AD AD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XAL2 BPD AD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
XCBPD BPD VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XRR1 VDDA RR1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRR2 RR1 RR2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRR3 RR2 RR3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRR4 RR3 RR4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XMR MRD BPD RR4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XMRC NREF BPC MRD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* 22 half-length pieces, the piece of R and the feeds, so that B R/2 and
* F Rfeed are ratios of piece counts
XRX1 NREF RX1 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX2 RX1 RX2 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX3 RX2 RX3 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX4 RX3 RX4 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX5 RX4 RX5 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX6 RX5 RX6 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX7 RX6 RX7 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX8 RX7 RX8 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX9 RX8 RX9 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX10 RX9 RX10 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX11 RX10 RX11 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX12 RX11 RX12 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX13 RX12 RX13 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX14 RX13 RX14 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX15 RX14 RX15 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX16 RX15 RX16 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX17 RX16 RX17 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX18 RX17 RX18 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX19 RX18 RX19 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX20 RX19 RX20 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX21 RX20 RX21 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XRX22 RX21 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65

* DRAIN SOURCES AT SUMP, SUMN
* two reference legs each, B = 2 VCM/(11 Ru); 0.6 V of degeneration keeps
* their noise and mismatch near that of the resistors
XRSP1 VDDA RSP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRSP2 RSP1 RSP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XDSP1 DSP BPD RSP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XDSP2 DSP BPD RSP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XDSPC1 SUMP BPC DSP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XDSPC2 SUMP BPC DSP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XRSN1 VDDA RSN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRSN2 RSN1 RSN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XDSN1 DSN BPD RSN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XDSN2 DSN BPD RSN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XDSNC1 SUMN BPC DSN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XDSNC2 SUMN BPC DSN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* CENTRE-TAP SINK
* One reference leg into a two-device NMOS diode, four times its current at
* CR. CR sits near 0.15 V at ss_cold, below what a cascode needs, so the sink
* is a single long-channel device like the tails, deep in weak inversion. It
* carries common mode only.
* XPCR has no cascode because the cascode gates below are made from its
* current; 0.6 V of degeneration holds it within 0.3 % over its drain swing.
XRCR1 VDDA RCR1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRCR2 RCR1 RCR2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRCR3 RCR2 RCR3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRCR4 RCR3 RCR4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPCR VNR BPD RCR4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6 ; no cascode, see below
XNR1 VNR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XNR2 VNR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR1 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR2 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR3 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR4 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR5 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR6 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR7 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XCTR8 CR VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6

* TRIM DAC REFERENCE
* a fifth of the reference leg, 4.9 uA, cascoded like the other copies
XTRC ITRIM VCM TRX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XTRB TRX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* CASCODE GATES OF THE DEGENERATED SOURCES
* replica of a reference leg with two more units below its diode, so every
* main device keeps 2 Ru I_ref, about 0.3 V, less the cascode's body effect
XSBC BPC VCM SBCX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSBCB1 SBCX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XSBCB2 SBCX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XRBC1 VDDA RBC1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBC2 RBC1 RBC2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBC3 RBC2 RBC3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBC4 RBC3 RBC4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPBC BCD BCD RBC4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XRBC5 BCD RBC5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBC6 RBC5 BPC VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

XSFC BPFC VCM SFCX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSFCB1 SFCX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XSFCB2 SFCX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XRFC1 VDDA RFC1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPFC FCD FCD RFC1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XRFC2 FCD RFC2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRFC3 RFC2 BPFC VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

* OTA TAIL BOOSTER GATE
* a reference leg's copy through three units into a diode at the density of
* the OTA's booster device, so the OTA's tail keeps 0.45 V less a body effect
* over IREF and the resistor corner
XROT1 VDDA ROT1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XROT2 ROT1 ROT2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XROT3 ROT2 ROT3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XROT4 ROT3 ROT4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPBS PBSD BPD ROT4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XPBSC VBOOST BPC PBSD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XRBS1 VBOOST RBS1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBS2 RBS1 RBS2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBS3 RBS2 NBS VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XNBS NBS NBS VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* LEVEL-SHIFT FEEDS INTO UP, UN
* UP rises to about 2.2 V at the gain-2 peaks, so the feeds take only one
* unit of degeneration, from a reference leg of their own
XNFT BPF VCM NFX VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XNFB1 NFX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XNFB2 NFX VNR VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
XRFR VDDA RFR VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XPFR PFRD BPF RFR VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XPFRC BPF BPFC PFRD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

XRFP1 VDDA RFP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRFP2 VDDA RFP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XFDP1 FDP BPF RFP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XFDP2 FDP BPF RFP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XFDPC1 UP BPFC FDP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XFDPC2 UP BPFC FDP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XRFN1 VDDA RFN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRFN2 VDDA RFN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XFDN1 FDN BPF RFN1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XFDN2 FDN BPF RFN2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XFDNC1 UN BPFC FDN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XFDNC2 UN BPFC FDN VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

.ends tanlix_bias
