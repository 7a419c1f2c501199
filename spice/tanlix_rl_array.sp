* SWITCH SET FOR ONE TAP
* The well is held at the tap while the switch is on and at VDDA while it is
* off, because an unused tap swings below SUM at the higher gains and would
* forward-bias a well tied to it.
.subckt tanlix_rl_switch TAP SUM SEN ON ONB VDDA
* force path, carries the input stage current outside the sensed loop
Xforce SUM ONB TAP WELL sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.56k at ss -40 C, 0.64k at ss 85 C

* sense path to the OTA input
Xsense SEN ONB TAP WELL sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.8k at ss 85 C puts the pole above 0.5 GHz with 0.3 pF

* well bias
Xwell_tie WELL ONB TAP WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; carries only well charge
Xwell_up WELL ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; own well at VDDA, long to keep leakage out of the tap
.ends tanlix_rl_switch

* SWITCH FOR THE GAIN-32 FEEDBACK CAPACITOR
* Cf32 joins the string only while tap 32 is selected. Left across the idle
* pieces at the lower gains, it would reach the virtual ground nearly in full
* and cut the gain-16 bandwidth by 30 %. While it is out, the reset switch
* holds its plate at OUT. Left floating, the plate rose to 3.48 V at tt,
* above VDDA, and the charge it brings to SUM at closing would depend on the
* gain history.
.subckt tanlix_rl_cf_switch TAP PLATE OUT ON ONB VDDA
* series switch, wells as in the tap switches
Xseries PLATE ONB TAP WELL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5.0k at ss 85 C, a pole near 300 MHz with Cf32
Xwell_tie WELL ONB TAP WELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xwell_up WELL ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate reset to OUT, well at OUT while on and at VDDA while off
Xreset PLATE ON OUT RWELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 23k at ss 85 C, only holds the plate
Xreset_tie RWELL ON OUT RWELL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_up RWELL ONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tanlix_rl_cf_switch

* ONE SIDE OF THE FEEDBACK STRING
.subckt tanlix_rl_side OUT SUM SEN ON2 ONB2 ON4 ONB4 ON8 ONB8 ON16 ONB16 ON32 ONB32 VDDA VSSA
* 64 half-length pieces of about 3k, taps after 4, 8, 16, 32 and 64 pieces.
* The piece is the one drawn for R in tanlix_core, so RL/R stays a ratio of
* piece counts with each piece's head resistance included.
XR1 OUT R1 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR2 R1 R2 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR3 R2 R3 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR4 R3 TAP2 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR5 TAP2 R5 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR6 R5 R6 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR7 R6 R7 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR8 R7 TAP4 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR9 TAP4 R9 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR10 R9 R10 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR11 R10 R11 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR12 R11 R12 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR13 R12 R13 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR14 R13 R14 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR15 R14 R15 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR16 R15 TAP8 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR17 TAP8 R17 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR18 R17 R18 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR19 R18 R19 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR20 R19 R20 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR21 R20 R21 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR22 R21 R22 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR23 R22 R23 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR24 R23 R24 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR25 R24 R25 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR26 R25 R26 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR27 R26 R27 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR28 R27 R28 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR29 R28 R29 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR30 R29 R30 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR31 R30 R31 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR32 R31 TAP16 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR33 TAP16 R33 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR34 R33 R34 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR35 R34 R35 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR36 R35 R36 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR37 R36 R37 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR38 R37 R38 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR39 R38 R39 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR40 R39 R40 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR41 R40 R41 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR42 R41 R42 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR43 R42 R43 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR44 R43 R44 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR45 R44 R45 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR46 R45 R46 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR47 R46 R47 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR48 R47 R48 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR49 R48 R49 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR50 R49 R50 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR51 R50 R51 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR52 R51 R52 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR53 R52 R53 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR54 R53 R54 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR55 R54 R55 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR56 R55 R56 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR57 R56 R57 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR58 R57 R58 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR59 R58 R59 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR60 R59 R60 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR61 R60 R61 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR62 R61 R62 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR63 R62 R63 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65
XR64 R63 TAP32 VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65

* tap switches
XS2 TAP2 SUM SEN ON2 ONB2 VDDA tanlix_rl_switch
XS4 TAP4 SUM SEN ON4 ONB4 VDDA tanlix_rl_switch
XS8 TAP8 SUM SEN ON8 ONB8 VDDA tanlix_rl_switch
XS16 TAP16 SUM SEN ON16 ONB16 VDDA tanlix_rl_switch
XS32 TAP32 SUM SEN ON32 ONB32 VDDA tanlix_rl_switch

* feedback capacitors
* Cf times the tap resistance is the same at taps 2 to 16. These four stay
* connected, so at gain 16 they add up along the string and the closed-loop
* pole sits near 1/(2 pi 98k 0.38 pF).
XCF2 OUT TAP2 sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 ; 1.49 pF
XCF4 OUT TAP4 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 ; 0.75 pF
XCF8 OUT TAP8 sky130_fd_pr__cap_mim_m3_1 w=13.55 l=13.55 ; 0.38 pF
XCF16 OUT TAP16 sky130_fd_pr__cap_mim_m3_1 w=9.55 l=9.55 ; 0.19 pF

* At gain 32 the lower four reach SUM only through 32 or more pieces and
* leave a 2.4 to 3.9 dB peak, so Cf32 is sized alone against 64 pieces and
* switched in at gain 32 only. 0.10 pF keeps the peak below 0.1 dB and
* the bandwidth above 3.8 MHz at every corner.
XCF32 OUT PLATE32 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.10 pF
XSC32 TAP32 PLATE32 OUT ON32 ONB32 VDDA tanlix_rl_cf_switch
.ends tanlix_rl_side

* FEEDBACK ARRAY
.subckt tanlix_rl_array OUTP OUTN SUMP SUMN SENP SENN SEL0 SEL1 SEL2 SEL3 SEL4 VDDD VDDA VSSA
* select level shifters
XL2 SEL0 VDDD ON0 ONB0 VDDA VSSA tanlix_level_shift
XL4 SEL1 VDDD ON4 ONB4 VDDA VSSA tanlix_level_shift
XL8 SEL2 VDDD ON8 ONB8 VDDA VSSA tanlix_level_shift
XL16 SEL3 VDDD ON16 ONB16 VDDA VSSA tanlix_level_shift
XL32 SEL4 VDDD ON32 ONB32 VDDA VSSA tanlix_level_shift

* tap 2 decode, ONB2 = NOT(ON0 OR (ONB4 AND ONB8 AND ONB16 AND ONB32))
* Tap 2 closes on SEL0, so it is already closed when the logic drops the
* other line on the way down to gain 2, and it also closes when no other line
* is high, which covers VDDD down.
XP_sel0 AOI ON0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; in series with the four below
XP_nand4 ONB2 ONB4 AOI VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_nand8 ONB2 ONB8 AOI VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_nand16 ONB2 ONB16 AOI VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_nand32 ONB2 ONB32 AOI VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_sel0 ONB2 ON0 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_nand4 ONB2 ONB4 NAND1 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_nand8 NAND1 ONB8 NAND2 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_nand16 NAND2 ONB16 NAND3 VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_nand32 NAND3 ONB32 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP_on2 ON2 ONB2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN_on2 ON2 ONB2 VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback strings
XSIDEP OUTP SUMP SENP ON2 ONB2 ON4 ONB4 ON8 ONB8 ON16 ONB16 ON32 ONB32 VDDA VSSA tanlix_rl_side
XSIDEN OUTN SUMN SENN ON2 ONB2 ON4 ONB4 ON8 ONB8 ON16 ONB16 ON32 ONB32 VDDA VSSA tanlix_rl_side
.ends tanlix_rl_array
