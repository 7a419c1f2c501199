.include benches/fixture.inc

* GAIN SELECT
* static one-hot code at VDDD level, follows VDDD while it ramps
ESEL0 sel0 0 vddd 0 {gain == 2 ? 1 : 0}
ESEL1 sel1 0 vddd 0 {gain == 4 ? 1 : 0}
ESEL2 sel2 0 vddd 0 {gain == 8 ? 1 : 0}
ESEL3 sel3 0 vddd 0 {gain == 16 ? 1 : 0}
ESEL4 sel4 0 vddd 0 {gain == 32 ? 1 : 0}

.include benches/trim_lines.inc
