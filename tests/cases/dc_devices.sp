* KIT DEVICES
* Level-1 models with no body effect, so vdsat is exactly vgs - vto.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b nmos_level1 w=10u l=1u
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b pmos_level1 w=10u l=1u
.ends
.model nmos_level1 nmos level=1 vto=0.7 kp=100u
.model pmos_level1 pmos level=1 vto=-0.7 kp=40u

* INPUT AND REFERENCES
VDDA vdda 0 3.3
VCMIN cmin 0 1.65
VDIF dif 0 0
EINP inp cmin dif 0 0.5
EINN inn cmin dif 0 -0.5
IREF 0 iref 20u
RIREF iref 0 1k
VGAIN gain_node 0 {gain}
VMISMATCH mismatch_node 0 {sample}
VHALF half_node 0 {0.4/gain}

* OUTPUT
* The output is 1 % above gain times input at 20 uA, 0.8 % at 16 uA and 1.2 %
* at 24 uA, plus a 5 mV offset.
EID id 0 inp inn 1
BOUT out 0 v = v(gain_node)*v(id)*(1 + v(iref)/2) + 5m
BOUTP outp 0 v = 1.65 + v(out)/2
BOUTN outn 0 v = 1.65 - v(out)/2
EOD od 0 outp outn 1

* CIRCUIT
* Every device is diode-connected at vgs 1.2 V and 0.7 V margin, except xin1
* in the OTA and xfdn2 in the bias.
XDUT inp inn vdda tanlix

.subckt tanlix inp inn vdda
XCORE inp inn vdda tanlix_core
XLOADP vdda tanlix_core_load
XLOADN vdda tanlix_core_load
XBIAS inp inn vdda tanlix_bias
XOTA inp inn vdda tanlix_ota
* nodes printed at zero input
VSENP senp 0 1.66
VSENN senn 0 1.67
VVCMC vcmc 0 1.81
VAP ap 0 0.62
VSUMP sump 0 1.66
VCR cr 0 0.3
.ends

* SHADOWS OF THE DRAWN CORE'S DEVICES
VNG ng 0 1.2
VPG pg 0 2.1
XSINP ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSREPP ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSCINP ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSCREPP ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSSHP ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSINN ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSREPN ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSCINN ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSCREPN ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSSHN ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSSHIFTP pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XSSHIFTN pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5

* CORE
* sp - sn is 0.75 times the input
.subckt tanlix_core inp inn vdda
VMID mid 0 1.65
ESP sp mid inp inn 0.375
ESN sn mid inp inn -0.375
.ends

* MIRROR LOADS
.subckt tanlix_core_load vdda
VPG pg 0 2.1
XLD1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XLD2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XLDC1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XLDC2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
.ends

* BIAS
* The drain of xfdn2 follows the input so that its margin is least, and equal
* to margin_p, at the positive full-scale peak (0.8/gain).
.subckt tanlix_bias inp inn vdda
VNG ng 0 1.2
VPG pg 0 2.1
VFDN2 pd0 0 {2.8 - margin_p - 0.2/gain}
EFDN2 pd pd0 inp inn 0.25
XTAILP1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XTAILN1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XCTR1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XFDP1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDP2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDPC1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDPC2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDN1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDN2 pd pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDNC1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XFDNC2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSP1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSP2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSPC1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSPC2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSN1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSN2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSNC1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XDSNC2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
.ends

* OTA
* The drain of xin1 follows the input so that its margin is least, and equal
* to margin_n, at the negative full-scale peak.
.subckt tanlix_ota inp inn vdda
VNG ng 0 1.2
VPG pg 0 2.1
VIN1 nd0 0 {0.5 + margin_n + 0.2/gain}
EIN1 nd nd0 inp inn 0.25
VTAIL tail 0 0.6
VX1P x1p 0 2.16
VX1N x1n 0 2.17
XTAIL1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XTAIL2 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XIN1 nd ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XIN2 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSKP1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XSKN1 ng ng 0 0 sky130_fd_pr__nfet_g5v0d10v5
XLD1 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XLD2 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XCSP pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
XCSN pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5
.ends
