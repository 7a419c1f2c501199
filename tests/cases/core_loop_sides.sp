* SIDE P
* The first stage inverts, so a positive gm2 closes a negative feedback loop.
* The test adds the deck's own probe sources between shp and rgp.
GP1 ap 0 rgp 0 {gm1_p}
RP1 ap 0 {r1_p}
CP1 ap 0 {c1_p}
GP2 0 shp ap 0 {gm2_p}
RP2 shp 0 {r2_p}
CP2 shp 0 {c2_p}
RGP rgp 0 {rg_p}
CGP rgp 0 {cg_p}

* SIDE N
GN1 an 0 rgn 0 {gm1_n}
RN1 an 0 {r1_n}
CN1 an 0 {c1_n}
GN2 0 shn an 0 {gm2_n}
RN2 shn 0 {r2_n}
CN2 shn 0 {c2_n}
RGN rgn 0 {rg_n}
CGN rgn 0 {cg_n}
