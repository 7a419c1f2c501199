* TRIM CODE
* VCODE holds the code as a voltage, so that a bench can sweep it. Each line
* is one bit at VDDD.
.include benches/trim_bits.inc
.param trim=0
VCODE code 0 {trim}
BTRIM0 trim0 0 v = v(vddd) * trim_bit(v(code), 1)
BTRIM1 trim1 0 v = v(vddd) * trim_bit(v(code), 2)
BTRIM2 trim2 0 v = v(vddd) * trim_bit(v(code), 4)
BTRIM3 trim3 0 v = v(vddd) * trim_bit(v(code), 8)
BTRIM4 trim4 0 v = v(vddd) * trim_bit(v(code), 16)
BTRIM5 trim5 0 v = v(vddd) * trim_bit(v(code), 32)
