* A resistor takes 165 nA from the pin at 1.65 V, and a transconductance
* adds 1 uA per volt of differential input.
VCMREF vcm_src 0 1.65
RVCM vcm_src vcm 1k
RPIN vcm 0 10meg
GPIN vcm 0 dif 0 1u
VDIF dif 0 0
RDIF dif 0 1meg
VFULL full_node 0 {0.8/gain}
RFULL full_node 0 1meg
