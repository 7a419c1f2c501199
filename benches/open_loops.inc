* SUPPLIES, DRIVE AND LOADS
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

IREF 0 iref 20u
RIREF iref 0 10meg
* the pin may be driven from a divider of up to 100 kOhm
.param rvcm=1k
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm {rvcm}
ESEL0 sel0 0 vddd 0 {gain == 2 ? 1 : 0}
ESEL1 sel1 0 vddd 0 {gain == 4 ? 1 : 0}
ESEL2 sel2 0 vddd 0 {gain == 8 ? 1 : 0}
ESEL3 sel3 0 vddd 0 {gain == 16 ? 1 : 0}
ESEL4 sel4 0 vddd 0 {gain == 32 ? 1 : 0}
CLOADP outp 0 2p
CLOADN outn 0 2p

* THE MACRO'S WIRING
* Each loop's break point is two nodes here: senp/otap and senn/otan (the
* differential loop), vcmc/cmota (common mode), shp/rgp and shn/rgn (the
* core's local loops), nref/nsense (the VCM reference), ocg/cgt (the OTA
* tail booster), vcmb/vcmbs (the bleed return buffer). Every loop bench joins
* all pairs but the one it opens.
XCORE inp inn sump sumn ap an up un cr shp shn rgp rgn loadp loadn errp errn 0 tanlix_core
XLOADP loadp errp vbpc vdda 0 tanlix_core_load
XLOADN loadn errn vbpc vdda 0 tanlix_core_load
XBIAS iref vcm nref nsense ap an cr up un sump sumn vbpc iota icmfb vboost itrim vdda 0 tanlix_bias
XOTA otan otap outp outn cmota iota vboost ocg cgt vdda 0 tanlix_ota
XCMFB outp outn senp senn vcm vcmc icmfb vcmb vcmbs vdda 0 tanlix_cmfb
XRL outp outn sump sumn senp senn sel0 sel1 sel2 sel3 sel4 vddd vdda 0 tanlix_rl_array
XTRIM sump sumn itrim 0 0 0 0 0 0 vddd vdda 0 tanlix_trim

* WIRE LOADS, AS IN TANLIX
CWINP inp 0 30f
CWINN inn 0 30f
CWSUMP sump 0 40f
CWSUMN sumn 0 40f
CWSENP senp 0 30f
CWSENN senn 0 30f
CWOUTP outp 0 60f
CWOUTN outn 0 60f
CWCR cr 0 20f
CWVCMC vcmc 0 20f
CWVCMB vcmb 0 20f
