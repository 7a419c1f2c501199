Specified input stage in three forms: Fig. 2a, crossed halves, folded cross-quad

* UNITS
* I_B is 100 uA. Every NMOS sink runs at the current per square of the 20 uA
* reference, every PMOS source is a 100/2 main under a 100/1 cascode per I_B,
* and every input half and body-compensation diode is 100/1 per I_B.

* BIAS FROM THE 20 UA REFERENCE
.subckt neutraliser_bias IREF VBP VBPC VNC VDDA VSSA sink_l=4
XREF IREF IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={5*sink_l} l={sink_l} ad={1.45*sink_l} as={1.45*sink_l} pd={10*sink_l+0.6} ps={10*sink_l+0.6}

* PMOS low-voltage cascode diode at I_B
XSNKP1 VBP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XSNKP2 VBP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XPREF PREFY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XPREFC VBP VBPC PREFY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* PMOS cascode gate
* a diode at eight times the main devices' current density, so the mains
* keep 0.5 V across them and 0.24 V over Vdsat at every corner
XSNKC VBPC IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={5*sink_l} l={sink_l} ad={1.45*sink_l} as={1.45*sink_l} pd={10*sink_l+0.6} ps={10*sink_l+0.6}
XPBC VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6

* NMOS cascode gate, two diodes at 20 uA
* The feed is not cascoded, because VNC sits within 0.6 V of VDDA at ss_cold.
XPNC VNC VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNC1 VNC VNC NCM VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNC2 NCM NCM VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends neutraliser_bias

* FIG. 2A FORM
* Both halves drain into SUM. The diode carries diode x I_B from its feed,
* and the tail carries (2 + diode) x I_B.
.subckt fig2a_form INP INN SUMP SUMN A B IREF VDDA VSSA diode=1
XBIAS IREF VBP VBPC VNC VDDA VSSA neutraliser_bias

* side P
XM1 SUMP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XM1N SUMP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XD1A A A SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XD1B A A SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XFA1 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFA2 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFA3 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFAC1 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFAC2 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFAC3 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XTP1 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP2 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP3 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP4 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}

* side N
XM2 SUMN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XM2N SUMN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XD2A B B SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XD2B B B SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XFB1 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFB2 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFB3 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=2 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFBC1 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFBC2 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XFBC3 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*diode/3} l=1 ad={9.667*diode} as={9.667*diode} pd={66.67*diode+0.6} ps={66.67*diode+0.6}
XTN1 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN2 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN3 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN4 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}

* R, two units
XRA A RM VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRB RM B VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
.ends fig2a_form

* CROSSED HALVES
* The cross share of each input device drains into the opposite diode node,
* the rest into SUM, so the feed carries (diode + 2 cross) x I_B.
.subckt crossed_form INP INN SUMP SUMN A B IREF VDDA VSSA diode=1 cross=0.5
XBIAS IREF VBP VBPC VNC VDDA VSSA neutraliser_bias

* side P
XM1A SUMP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*(1-cross)} l=1 ad={29*(1-cross)} as={29*(1-cross)} pd={200*(1-cross)+0.6} ps={200*(1-cross)+0.6}
XM1B SUMP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*(1-cross)} l=1 ad={29*(1-cross)} as={29*(1-cross)} pd={200*(1-cross)+0.6} ps={200*(1-cross)+0.6}
XM1NA B INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*cross} l=1 ad={29*cross} as={29*cross} pd={200*cross+0.6} ps={200*cross+0.6}
XM1NB B INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*cross} l=1 ad={29*cross} as={29*cross} pd={200*cross+0.6} ps={200*cross+0.6}
XD1A A A SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XD1B A A SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XFA1 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFA2 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFA3 FAY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFAC1 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFAC2 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFAC3 A VBPC FAY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XTP1 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP2 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP3 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTP4 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}

* side N
XM2A SUMN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*(1-cross)} l=1 ad={29*(1-cross)} as={29*(1-cross)} pd={200*(1-cross)+0.6} ps={200*(1-cross)+0.6}
XM2B SUMN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*(1-cross)} l=1 ad={29*(1-cross)} as={29*(1-cross)} pd={200*(1-cross)+0.6} ps={200*(1-cross)+0.6}
XM2NA A INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*cross} l=1 ad={29*cross} as={29*cross} pd={200*cross+0.6} ps={200*cross+0.6}
XM2NB A INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={100*cross} l=1 ad={29*cross} as={29*cross} pd={200*cross+0.6} ps={200*cross+0.6}
XD2A B B SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XD2B B B SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w={50*diode} l=1 ad={14.5*diode} as={14.5*diode} pd={100*diode+0.6} ps={100*diode+0.6}
XFB1 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFB2 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFB3 FBY VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=2 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFBC1 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFBC2 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XFBC3 B VBPC FBY VDDA sky130_fd_pr__pfet_g5v0d10v5 w={100*(diode+2*cross)/3} l=1 ad={9.667*(diode+2*cross)} as={9.667*(diode+2*cross)} pd={66.67*(diode+2*cross)+0.6} ps={66.67*(diode+2*cross)+0.6}
XTN1 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN2 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN3 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}
XTN4 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={25*(2+diode)} l=4 ad={7.25*(2+diode)} as={7.25*(2+diode)} pd={50*(2+diode)+0.6} ps={50*(2+diode)+0.6}

* R, two units
XRA A RM VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRB RM B VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
.ends crossed_form

* FOLDED CROSS-QUAD WITH CURRENT COPIES
* M1 drains into SUM and M1N into a PMOS diode, both under matching cascodes.
* Copies of M1N's current go x3 into the opposite source node, x2 into A
* against a sink of I_B and x2 into SUM, and the tail is 6 I_B. With exact
* copies the diode carries the halves' current and V_A follows INP.
.subckt crossquad_form INP INN SUMP SUMN A B IREF VDDA VSSA sink_l=4 tail=6
XBIAS IREF VBP VBPC VNC VDDA VSSA neutraliser_bias sink_l={sink_l}

* side P halves and diode
XM1 DP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XC1 SUMP VNC DP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XM1N DNP INP SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XC1N HP VNC DNP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XD1 A A SP VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* side P copies of M1N
XH1 HPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XH1C HP VBPC HPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX1A XPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX1B XPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX1C XPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX1CA SN VBPC XPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX1CB SN VBPC XPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX1CC SN VBPC XPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XA1A APY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XA1B APY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XA1CA A VBPC APY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XA1CB A VBPC APY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XS1A SPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XS1B SPY HP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XS1CA SUMP VBPC SPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XS1CB SUMP VBPC SPY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* side P sink at A and tail
XKA1 KAY IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XKA2 KAY IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XKAC A VNC KAY VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTP1 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP2 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP3 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP4 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP5 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP6 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP7 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP8 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP9 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP10 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP11 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP12 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP13 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP14 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP15 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTP16 SP IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}

* side N halves and diode
XM2 DN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XC2 SUMN VNC DN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XM2N DNN INN SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XC2N HN VNC DNN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XD2 B B SN VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* side N copies of M2N
XH2 HNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XH2C HN VBPC HNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX2A XNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX2B XNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX2C XNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XX2CA SP VBPC XNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX2CB SP VBPC XNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XX2CC SP VBPC XNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XA2A BNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XA2B BNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XA2CA B VBPC BNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XA2CB B VBPC BNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XS2A SNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XS2B SNY HN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
XS2CA SUMN VBPC SNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XS2CB SUMN VBPC SNY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* side N sink at B and tail
XKB1 KBY IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XKB2 KBY IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={12.5*sink_l} l={sink_l} ad={3.625*sink_l} as={3.625*sink_l} pd={25*sink_l+0.6} ps={25*sink_l+0.6}
XKBC B VNC KBY VSSA sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XTN1 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN2 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN3 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN4 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN5 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN6 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN7 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN8 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN9 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN10 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN11 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN12 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN13 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN14 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN15 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}
XTN16 SN IREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w={tail*sink_l*25/16} l={sink_l} ad={tail*sink_l*7.25/16} as={tail*sink_l*7.25/16} pd={tail*sink_l*50/16+0.6} ps={tail*sink_l*50/16+0.6}

* R, two units
XRA A RM VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
XRB RM B VSSA sky130_fd_pr__res_high_po w=2.85 l=51.3
.ends crossquad_form

* SUPPLY AND DRIVE
VDDA vdda 0 {vdd}
VCM cm 0 1.65
VIN vin 0 dc 0 pwl(0 -1.2 200u -1.2 24200u 1.2 24400u 1.2 48400u -1.2)

* SUMMING NODES
* VHOLD holds every SUMP and SUMN at 1.65 V in place of the transimpedance
* stage's virtual ground, and the 0 V sources read the current each one takes.
VHOLD held 0 1.65

* FORMS
EINP_fig2a inp_fig2a_src cm vin 0 0.5
EINN_fig2a inn_fig2a_src cm vin 0 -0.5
RSRCP_fig2a inp_fig2a_src inp_fig2a 1k
RSRCN_fig2a inn_fig2a_src inn_fig2a 1k
VMP_fig2a held sump_fig2a 0
VMN_fig2a held sumn_fig2a 0
IREF_fig2a 0 iref_fig2a 20u
Xfig2a inp_fig2a inn_fig2a sump_fig2a sumn_fig2a a_fig2a b_fig2a iref_fig2a vdda 0 fig2a_form

EINP_crossed inp_crossed_src cm vin 0 0.5
EINN_crossed inn_crossed_src cm vin 0 -0.5
RSRCP_crossed inp_crossed_src inp_crossed 1k
RSRCN_crossed inn_crossed_src inn_crossed 1k
VMP_crossed held sump_crossed 0
VMN_crossed held sumn_crossed 0
IREF_crossed 0 iref_crossed 20u
Xcrossed inp_crossed inn_crossed sump_crossed sumn_crossed a_crossed b_crossed iref_crossed vdda 0 crossed_form

EINP_crossquad inp_crossquad_src cm vin 0 0.5
EINN_crossquad inn_crossquad_src cm vin 0 -0.5
RSRCP_crossquad inp_crossquad_src inp_crossquad 1k
RSRCN_crossquad inn_crossquad_src inn_crossquad 1k
VMP_crossquad held sump_crossquad 0
VMN_crossquad held sumn_crossquad 0
IREF_crossquad 0 iref_crossquad 20u
Xcrossquad inp_crossquad inn_crossquad sump_crossquad sumn_crossquad a_crossquad b_crossquad iref_crossquad vdda 0 crossquad_form

* VARIANTS

* diode and feed at 2 I_B, tail 4 I_B, for a larger g_D
EINP_fig2a_diode2 inp_fig2a_diode2_src cm vin 0 0.5
EINN_fig2a_diode2 inn_fig2a_diode2_src cm vin 0 -0.5
RSRCP_fig2a_diode2 inp_fig2a_diode2_src inp_fig2a_diode2 1k
RSRCN_fig2a_diode2 inn_fig2a_diode2_src inn_fig2a_diode2 1k
VMP_fig2a_diode2 held sump_fig2a_diode2 0
VMN_fig2a_diode2 held sumn_fig2a_diode2 0
IREF_fig2a_diode2 0 iref_fig2a_diode2 20u
Xfig2a_diode2 inp_fig2a_diode2 inn_fig2a_diode2 sump_fig2a_diode2 sumn_fig2a_diode2 a_fig2a_diode2 b_fig2a_diode2 iref_fig2a_diode2 vdda 0 fig2a_form diode=2

* diode at 2 I_B, feed 3 I_B, tail 4 I_B
EINP_crossed_diode2 inp_crossed_diode2_src cm vin 0 0.5
EINN_crossed_diode2 inn_crossed_diode2_src cm vin 0 -0.5
RSRCP_crossed_diode2 inp_crossed_diode2_src inp_crossed_diode2 1k
RSRCN_crossed_diode2 inn_crossed_diode2_src inn_crossed_diode2 1k
VMP_crossed_diode2 held sump_crossed_diode2 0
VMN_crossed_diode2 held sumn_crossed_diode2 0
IREF_crossed_diode2 0 iref_crossed_diode2 20u
Xcrossed_diode2 inp_crossed_diode2 inn_crossed_diode2 sump_crossed_diode2 sumn_crossed_diode2 a_crossed_diode2 b_crossed_diode2 iref_crossed_diode2 vdda 0 crossed_form diode=2

* three quarters of each input device crossed, a quarter into SUM
EINP_crossed_share75 inp_crossed_share75_src cm vin 0 0.5
EINN_crossed_share75 inn_crossed_share75_src cm vin 0 -0.5
RSRCP_crossed_share75 inp_crossed_share75_src inp_crossed_share75 1k
RSRCN_crossed_share75 inn_crossed_share75_src inn_crossed_share75 1k
VMP_crossed_share75 held sump_crossed_share75 0
VMN_crossed_share75 held sumn_crossed_share75 0
IREF_crossed_share75 0 iref_crossed_share75 20u
Xcrossed_share75 inp_crossed_share75 inn_crossed_share75 sump_crossed_share75 sumn_crossed_share75 a_crossed_share75 b_crossed_share75 iref_crossed_share75 vdda 0 crossed_form cross=0.75

* every sink and tail at L=8 against their conductance
EINP_crossquad_long inp_crossquad_long_src cm vin 0 0.5
EINN_crossquad_long inn_crossquad_long_src cm vin 0 -0.5
RSRCP_crossquad_long inp_crossquad_long_src inp_crossquad_long 1k
RSRCN_crossquad_long inn_crossquad_long_src inn_crossquad_long 1k
VMP_crossquad_long held sump_crossquad_long 0
VMN_crossquad_long held sumn_crossquad_long 0
IREF_crossquad_long 0 iref_crossquad_long 20u
Xcrossquad_long inp_crossquad_long inn_crossquad_long sump_crossquad_long sumn_crossquad_long a_crossquad_long b_crossquad_long iref_crossquad_long vdda 0 crossquad_form sink_l=8

* L=8 and a 7.5 I_B tail, so that the x3 copy from a side whose partner is
* cut off can no longer feed the partner's whole tail
EINP_crossquad_antilatch inp_crossquad_antilatch_src cm vin 0 0.5
EINN_crossquad_antilatch inn_crossquad_antilatch_src cm vin 0 -0.5
RSRCP_crossquad_antilatch inp_crossquad_antilatch_src inp_crossquad_antilatch 1k
RSRCN_crossquad_antilatch inn_crossquad_antilatch_src inn_crossquad_antilatch 1k
VMP_crossquad_antilatch held sump_crossquad_antilatch 0
VMN_crossquad_antilatch held sumn_crossquad_antilatch 0
IREF_crossquad_antilatch 0 iref_crossquad_antilatch 20u
Xcrossquad_antilatch inp_crossquad_antilatch inn_crossquad_antilatch sump_crossquad_antilatch sumn_crossquad_antilatch a_crossquad_antilatch b_crossquad_antilatch iref_crossquad_antilatch vdda 0 crossquad_form sink_l=8 tail=7.5

* SAVED VECTORS
.save v(vin)
.save v(a_fig2a) v(b_fig2a) i(vmp_fig2a) i(vmn_fig2a) @r.xfig2a.xra.rbody[i]
.save v(a_crossed) v(b_crossed) i(vmp_crossed) i(vmn_crossed) @r.xcrossed.xra.rbody[i]
.save v(a_crossquad) v(b_crossquad) i(vmp_crossquad) i(vmn_crossquad) @r.xcrossquad.xra.rbody[i]
.save v(a_fig2a_diode2) v(b_fig2a_diode2) i(vmp_fig2a_diode2) i(vmn_fig2a_diode2) @r.xfig2a_diode2.xra.rbody[i]
.save v(a_crossed_diode2) v(b_crossed_diode2) i(vmp_crossed_diode2) i(vmn_crossed_diode2) @r.xcrossed_diode2.xra.rbody[i]
.save v(a_crossed_share75) v(b_crossed_share75) i(vmp_crossed_share75) i(vmn_crossed_share75) @r.xcrossed_share75.xra.rbody[i]
.save v(a_crossquad_long) v(b_crossquad_long) i(vmp_crossquad_long) i(vmn_crossquad_long) @r.xcrossquad_long.xra.rbody[i]
.save v(a_crossquad_antilatch) v(b_crossquad_antilatch) i(vmp_crossquad_antilatch) i(vmn_crossquad_antilatch) @r.xcrossquad_antilatch.xra.rbody[i]

.control
set num_threads=1

* "$f$mv" and a copy before indexing, because nutmeg reads "$f_mv" as one
* variable and "$f[1]" as an element of the list in f
set mv = _mv
set volt = _v

* POLARITY OF THE DELIVERED CURRENT
* In the cross-quad the x2 copy into SUMP outweighs M1, so SUMP gives out
* the signal current that the other forms take in.
let polarity_fig2a = 1
let polarity_crossed = 1
let polarity_crossquad = -1
let polarity_fig2a_diode2 = 1
let polarity_crossed_diode2 = 1
let polarity_crossed_share75 = 1
let polarity_crossquad_long = -1
let polarity_crossquad_antilatch = -1

* TRANSFER AND CURRENT AT +/-25 MV
* Every figure stays nan unless its sweep returned both points. R is the
* resistor's own small-signal value, from its voltage and its body current.
destroy all
dc vin -0.025 0.025 0.05
let ir_fig2a = @r.xfig2a.xra.rbody[i]
let ir_crossed = @r.xcrossed.xra.rbody[i]
let ir_crossquad = @r.xcrossquad.xra.rbody[i]
let ir_fig2a_diode2 = @r.xfig2a_diode2.xra.rbody[i]
let ir_crossed_diode2 = @r.xcrossed_diode2.xra.rbody[i]
let ir_crossed_share75 = @r.xcrossed_share75.xra.rbody[i]
let ir_crossquad_long = @r.xcrossquad_long.xra.rbody[i]
let ir_crossquad_antilatch = @r.xcrossquad_antilatch.xra.rbody[i]
foreach f fig2a crossed crossquad fig2a_diode2 crossed_diode2 crossed_share75 crossquad_long crossquad_antilatch
  unlet transfer current share resistance resistor_current
  if length(v(vin)) = 2
    let dvin = v(vin)[1] - v(vin)[0]
    let dvab = v(a_$f)[1] - v(b_$f)[1] - v(a_$f)[0] + v(b_$f)[0]
    let resistor_current = ir_$f
    let dir = resistor_current[1] - resistor_current[0]
    let dout = polarity_$f*(i(vmp_$f)[1] - i(vmn_$f)[1] - i(vmp_$f)[0] + i(vmn_$f)[0])/2
    let transfer = dvab/dvin
    let resistance = dvab/dir
    let current = dout*resistance/dvin
    let share = dout/dir
  end
  if length(transfer) = 1
    echo "transfer_$f = $&transfer"
  else
    echo "transfer_$f = nan"
  end
  if length(current) = 1
    echo "current_$f = $&current"
    echo "share_$f = $&share"
  else
    echo "current_$f = nan"
    echo "share_$f = nan"
  end
end

* FORWARD AND BACKWARD SWEEPS TO +/-1.2 V
* Both sweeps are one slow transient ramp, -1.2 V to +1.2 V and back,
* sampled every 10 mV of VIN. A .dc sweep cannot show a latch here, because
* in the HSPICE-compatible mode of the sign-off runs ngspice solves every .dc
* point from scratch with gmin stepping, so the sweep keeps no state. The
* ramp runs at 0.1 mV/us with steps of at most 1 mV, because near a latch
* the forms slow down and a faster ramp reads its own lag as hysteresis
* (1.3 mV at 1 mV/us). A latch shows as a difference between the ramps at
* equal VIN, and a dead form as a small largest |V_A - V_B|.
destroy all
tran 100u 48400u 0 10u
linearize v(vin) v(a_fig2a) v(b_fig2a) v(a_crossed) v(b_crossed) v(a_crossquad) v(b_crossquad) v(a_fig2a_diode2) v(b_fig2a_diode2) v(a_crossed_diode2) v(b_crossed_diode2) v(a_crossed_share75) v(b_crossed_share75) v(a_crossquad_long) v(b_crossquad_long) v(a_crossquad_antilatch) v(b_crossquad_antilatch)
foreach f fig2a crossed crossquad fig2a_diode2 crossed_diode2 crossed_share75 crossquad_long crossquad_antilatch
  unlet hysteresis swing forward back
  if length(v(vin)) = 485
    let forward_vin = v(vin)[2,242]
    let back_vin = v(vin)[484,244]
    let forward = v(a_$f)[2,242] - v(b_$f)[2,242]
    let back = v(a_$f)[484,244] - v(b_$f)[484,244]
    let forward_$f = forward
    let back_$f = back
    if vecmax(abs(forward_vin - back_vin)) < 1e-6
      let hysteresis = vecmax(abs(forward - back))*1e3
      let swing = max(vecmax(abs(forward)), vecmax(abs(back)))
    end
  end
  if length(hysteresis) = 1
    echo "hysteresis_$f$mv = $&hysteresis"
    echo "swing_$f$volt = $&swing"
  else
    echo "hysteresis_$f$mv = nan"
    echo "swing_$f$volt = nan"
  end
end

* both ramps of V_A - V_B against VIN, for the record
if length(v(vin)) = 485
  setscale forward_vin
  set wr_singlescale
  set wr_vecnames
  wrdata neutraliser_sweeps.txt forward_fig2a back_fig2a forward_crossed back_crossed forward_crossquad back_crossquad forward_fig2a_diode2 back_fig2a_diode2 forward_crossed_diode2 back_crossed_diode2 forward_crossed_share75 back_crossed_share75 forward_crossquad_long back_crossquad_long forward_crossquad_antilatch back_crossquad_antilatch
end
.endc
.end
