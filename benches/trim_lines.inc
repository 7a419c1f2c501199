* TRIM CODE
* VCODE holds the two's complement code as a voltage, so that a bench can
* sweep it. Each line is one bit at VDDD. The code is rounded and offset by
* 64 before the bits are taken, so that -1 reads 111111.
.param trim=0
VCODE code 0 {trim}
BTRIM0 trim0 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 1) - 2 * floor((floor(v(code) + 0.5) + 64) / 2))
BTRIM1 trim1 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 2) - 2 * floor((floor(v(code) + 0.5) + 64) / 4))
BTRIM2 trim2 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 4) - 2 * floor((floor(v(code) + 0.5) + 64) / 8))
BTRIM3 trim3 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 8) - 2 * floor((floor(v(code) + 0.5) + 64) / 16))
BTRIM4 trim4 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 16) - 2 * floor((floor(v(code) + 0.5) + 64) / 32))
BTRIM5 trim5 0 v = v(vddd) * (floor((floor(v(code) + 0.5) + 64) / 32) - 2 * floor((floor(v(code) + 0.5) + 64) / 64))
