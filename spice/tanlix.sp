.subckt tanlix INP INN OUTP OUTN VCM IREF SEL0 SEL1 SEL2 SEL3 SEL4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA VDDD VSSA

XCORE INP INN SUMP SUMN AP AN UP UN CR SHP SHN SHP SHN LOADP LOADN ERRP ERRN VSSA tanlix_core
XLOADP LOADP ERRP VBPC VDDA VSSA tanlix_core_load
XLOADN LOADN ERRN VBPC VDDA VSSA tanlix_core_load
XBIAS IREF VCM NREF NREF AP AN CR UP UN SUMP SUMN VBPC IOTA ICMFB VBOOST ITRIM VDDA VSSA tanlix_bias
XOTA SENN SENP OUTP OUTN VCMC IOTA VBOOST OCG OCG VDDA VSSA tanlix_ota
XCMFB OUTP OUTN SENP SENN VCM VCMC ICMFB VCMB VCMB VDDA VSSA tanlix_cmfb
XRL OUTP OUTN SUMP SUMN SENP SENN SEL0 SEL1 SEL2 SEL3 SEL4 VDDD VDDA VSSA tanlix_rl_array
XTRIM SUMP SUMN ITRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDD VDDA VSSA tanlix_trim

* WIRE LOADS
* wiring between the blocks, estimated for a 300 um by 200 um floorplan at
* 0.1 fF/um on metal 2 and 3. The core's own wiring and wells come from its
* extraction.
CWINP INP VSSA 30f
CWINN INN VSSA 30f
CWSUMP SUMP VSSA 40f
CWSUMN SUMN VSSA 40f
CWSENP SENP VSSA 30f
CWSENN SENN VSSA 30f
CWOUTP OUTP VSSA 60f
CWOUTN OUTN VSSA 60f
CWCR CR VSSA 20f
CWVCMC VCMC VSSA 20f
CWVCMB VCMB VSSA 20f

.ends tanlix
