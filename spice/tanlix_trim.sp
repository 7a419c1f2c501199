* Signed offset-trim DAC. Every bit steers its PMOS units either into SUM or
* into VSSA: bits 0 to 4 into SUMP, bit 5 (weight -32) into SUMN. The
* differential current into SUM is therefore the two's complement code times
* one unit, and code 0 injects nothing. Each unit carries ITRIM/60, and ITRIM
* is a fifth of VCM/(22 Rp) from tanlix_bias, so the input-referred step
* is I_unit R/2 = VCM/3300, about 0.5 mV, a ratio of piece counts times VCM
* over the resistor corner and temperature.
.subckt tanlix_trim SUMP SUMN ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDD VDDA VSSA

* LEVEL SHIFTERS
* with VDDD down every ON line is low, so the code is 0
XL0 TRIM0 VDDD ON0 ONB0 VDDA VSSA tanlix_level_shift
XL1 TRIM1 VDDD ON1 ONB1 VDDA VSSA tanlix_level_shift
XL2 TRIM2 VDDD ON2 ONB2 VDDA VSSA tanlix_level_shift
XL3 TRIM3 VDDD ON3 ONB3 VDDA VSSA tanlix_level_shift
XL4 TRIM4 VDDD ON4 ONB4 VDDA VSSA tanlix_level_shift
XL5 TRIM5 VDDD ON5 ONB5 VDDA VSSA tanlix_level_shift

* REFERENCE
* 60 units in parallel take ITRIM (4.9 uA), so each unit copies 82 nA. At
* full code the units copy the reference's noise 32/60 times; with 15 units
* at 1.2 uA the IREF copy alone added 8 nV/rtHz at the input.
* 20 um is the longest the kit's model covers, and 2/20 keeps the unit's
* current mismatch near 1.5 %, so the major carry (32 units against 31) stays
* monotonic by a wide margin.
XREF1 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF2 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF3 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF4 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF5 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF6 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF7 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF8 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF9 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF10 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF11 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF12 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF13 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF14 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF15 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF16 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF17 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF18 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF19 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF20 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF21 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF22 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF23 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF24 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF25 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF26 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF27 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF28 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF29 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF30 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF31 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF32 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF33 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF34 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF35 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF36 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF37 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF38 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF39 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF40 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF41 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF42 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF43 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF44 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF45 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF46 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF47 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF48 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF49 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF50 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF51 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF52 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF53 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF54 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF55 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF56 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF57 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF58 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF59 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XREF60 ITRIM ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNITS
* the drains of each bit's units join at D0 to D5
* bit 0, 1 unit
XU0_1 D0 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, 2 units
XU1_1 D1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_2 D1 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 4 units
XU2_1 D2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_2 D2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_3 D2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_4 D2 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 3, 8 units
XU3_1 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_2 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_3 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_4 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_5 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_6 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_7 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_8 D3 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 4, 16 units
XU4_1 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_2 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_3 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_4 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_5 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_6 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_7 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_8 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_9 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_10 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_11 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_12 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_13 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_14 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_15 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_16 D4 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 5, 32 units
XU5_1 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_2 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_3 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_4 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_5 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_6 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_7 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_8 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_9 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_10 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_11 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_12 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_13 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_14 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_15 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_16 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_17 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_18 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_19 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_20 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_21 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_22 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_23 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_24 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_25 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_26 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_27 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_28 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_29 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_30 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_31 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5_32 D5 ITRIM VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING
* The units stay on and only their drains move, so a code change is not a
* start-up of the copies. The units' 1.2 V or more of Vsd at VDDA 3.0 V keeps
* them saturated in either state.
XON0 SUMP ONB0 D0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF0 VSSA ON0 D0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1 SUMP ONB1 D1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF1 VSSA ON1 D1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 SUMP ONB2 D2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF2 VSSA ON2 D2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3 SUMP ONB3 D3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF3 VSSA ON3 D3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON4 SUMP ONB4 D4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF4 VSSA ON4 D4 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON5 SUMN ONB5 D5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF5 VSSA ON5 D5 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* four switches held off on SUMN, so both summing nodes carry five switch
* drains and the same junction leakage
XBAL1 SUMN VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBAL2 SUMN VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBAL3 SUMN VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBAL4 SUMN VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tanlix_trim
