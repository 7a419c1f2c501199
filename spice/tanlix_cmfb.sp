* Common-mode feedback of the OTA outputs, and the summing-node bleed with its
* own buffered return at VCMB.
* ICMFB takes 10 uA sourced by tanlix_bias. VCMC is the diode of a PMOS mirror
* into the OTA's first-stage loads: when the output common mode rises, VCMC
* falls, the loads pull the first stage up and the PMOS second stage turns down.
.subckt tanlix_cmfb OUTP OUTN SENP SENN VCM VCMC ICMFB VCMB VCMBS VDDA VSSA

* OUTPUT COMMON-MODE SENSE
* about 200 kOhm a side, so the gain-2 string still dominates the load
XRSP1 OUTP SP1 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSP2 SP1 CMS VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSN1 OUTN SN1 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRSN2 SN1 CMS VSSA sky130_fd_pr__res_high_po w=0.69 l=100
* feed-forward across the sense resistors cancels the pole at CMS
XCSP OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSN OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ERROR AMPLIFIER, FAST PATH
* Sets the loop's crossover. On its own it would have to run unbalanced to
* feed XDA the loads' share of the OTA tail, which left the outputs 10 mV or
* more above VCM, so its DC balance is left to the slow path below.
XBD ICMFB ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAIL1 CT ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 23 uA
* L=2 keeps gm low, for a crossover of 5 to 9.5 MHz
XEA1 VCMC CMS CT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XEA2 EAD VCM CT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* XDA carries about 7.5 uA for the loads, so XTRIM makes up 3 to 4.6 uA of
* the 11.5 uA in XEA1, with margin either way for mismatch
XDA VCMC VCMC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDB EAD EAD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three times the density of XTMB, so TRIM rests near TMD at 3.3 uA
XTRIM VCMC TRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ERROR AMPLIFIER, SLOW PATH
* Symmetric pair with a mirror load: it balances only when CMS equals VCM,
* and its output integrates on XCT1 until XTRIM carries whatever current the
* fast pair and the OTA loads disagree on. Gate area is kept at 32 um2,
* because a larger gate at CMS costs several degrees of common-mode margin.
XTT TT ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2 uA
XTA TMD CMS TT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB TRIM VCM TT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMA TMD TMD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTMB TRIM TMD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* to VDDA, so TRIM starts high and XTRIM starts off at power-up
XCT1 TRIM VDDA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* BLEED RETURN BUFFER
* Unity-gain copy of VCM at VCMB, the bleeds' only return. The bleeds carry
* the summing nodes' common-mode current, which through the VCM pin's source
* resistance moved every VCM-referenced bias and made the common-mode loop
* positive at DC. VCMBS is the amplifier's input, joined to VCMB one level up
* so that a testbench can break the loop there.
* VCMBS on the mirror's diode side, so the loop is negative
XBT BT ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
XB1 BX VCM BT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 BY VCMBS BT VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBL1 BY BY VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBL2 BX BY VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage at eight times the load density, 40 uA into a 40 uA sink,
* ten times the bleeds' largest current (about 3 uA, ss_cold at gain 32)
XBO VCMB BX VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBS VCMB ICMFB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBRZ BX BZ VSSA sky130_fd_pr__res_high_po w=2.85 l=10
XBCC BZ VCMB sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SUMMING-NODE BLEED
* Rb, 48 kOhm of eight units from each sense node to VCMB: the only DC path
* that defines the summing nodes' common mode when the string is idle
XRBP1 SENP BP1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP2 BP1 BP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP3 BP2 BP3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP4 BP3 BP4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP5 BP4 BP5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP6 BP5 BP6 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP7 BP6 BP7 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBP8 BP7 VCMB VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN1 SENN BN1 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN2 BN1 BN2 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN3 BN2 BN3 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN4 BN3 BN4 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN5 BN4 BN5 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN6 BN5 BN6 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN7 BN6 BN7 VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRBN8 BN7 VCMB VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3

.ends tanlix_cmfb
