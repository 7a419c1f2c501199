* REFERENCES
IREF 0 iref 20u
RIREF iref 0 10meg
* the pin may be driven from a divider of up to 100 kOhm
.param rvcm=1k
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm {rvcm}

* ADC SAMPLING CAPACITORS
CLOADP outp 0 2p
CLOADN outn 0 2p

XDUT inp inn outp outn vcm iref sel0 sel1 sel2 sel3 sel4 trim0 trim1 trim2 trim3 trim4 trim5 vdda vddd 0 tanlix

* DIFFERENCES FOR THE MEASUREMENTS
EOD od 0 outp outn 1
EID id 0 inp inn 1
BOC oc 0 v=(v(outp)+v(outn))/2
