Tanlix tail and centre-tap sinks at their own node voltages
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.param gain=16
.include benches/drive.inc

* SINKS UNDER TEST
* a second bias block whose tail and centre-tap outputs are held at the
* voltages the macro gives them; 10k noiseless terminations read the noise
IREFT 0 ireft 20u
XBT ireft vcm nreft nreft tailp tailn ctr upt unt sumpt sumnt vbpct iotat icmfbt vboostt vdda vdda 0 tanlix_bias
VUPT upt 0 2.0
VUNT unt 0 2.0
VSUMPT sumpt 0 1.65
VSUMNT sumnt 0 1.65
VIOT iotat 0 1.0
VICT icmfbt 0 1.0
VTAILN tailn 0 0.6
VTAILP tailp_src 0 0.6 ac 1
RTAILP tailp_src tailp 10k noisy=0
VCTR ctr_src 0 0.3 ac 1
RCTR ctr_src ctr 10k noisy=0

* TAIL PAIR IN THE SWING OF THE GAIN-2 PEAKS
* a third bias block whose tails swing +/-0.2 V in antiphase about the
* macro's own source-node voltage (the DUT's inputs are static)
IREFS 0 irefs 20u
XBS irefs vcm nrefs nrefs swp swn ctrs upt unt sumpt sumnt vbpcs iotat icmfbt vboostt vdda vdda 0 tanlix_bias
VCTRS ctrs 0 0.35
BSWP swp 0 v=v(xdut.ap) + 0.2*sin(2*3.14159265358979*1e5*time)
BSWN swn 0 v=v(xdut.an) - 0.2*sin(2*3.14159265358979*1e5*time)

.control
set num_threads=1
op
let x = v(xdut.ap)
set v_tail = "$&x"
let x = v(xdut.cr)
set v_ctr = "$&x"
echo "tail_node_v = $v_tail"
echo "centre_node_v = $v_ctr"

* place each sink at the macro's own node voltage: a first guess that keeps
* it saturated, then one correction, as 10k is small beside 1/g
let x = $v_tail + 1.5
alter vtailp dc = $&x
let x = $v_ctr + 0.9
alter vctr dc = $&x
alter vtailn dc = $v_tail
op
let x = $v_tail - i(vtailp)*10e3
set src_tail = "$&x"
let x = $v_ctr - i(vctr)*10e3
set src_ctr = "$&x"
alter vtailp dc = $src_tail
alter vctr dc = $src_ctr
op
let x = v(tailp)
set at_tail = "$&x"
let x = -i(vtailp)
set i0 = "$&x"
let x = v(ctr)
set at_ctr = "$&x"
let x = -i(vctr)
set j0 = "$&x"
echo "tail_held_v = $at_tail"
echo "centre_held_v = $at_ctr"

* output conductance from a 20 mV step at each node
let x = $src_tail + 0.02
alter vtailp dc = $&x
let x = $src_ctr + 0.02
alter vctr dc = $&x
op
let g_tail = (-i(vtailp) - $i0)/(v(tailp) - $at_tail)*1e6
let g_ctr = (-i(vctr) - $j0)/(v(ctr) - $at_ctr)*1e6
let i_ua = $i0*1e6
let j_ua = $j0*1e6
echo "tail_current_ua = $&i_ua"
echo "centre_current_ua = $&j_ua"
echo "tail_conductance_us = $&g_tail"
echo "centre_conductance_us = $&g_ctr"
alter vtailp dc = $src_tail
alter vctr dc = $src_ctr

* noise current at 100 kHz, read across the noiseless 10k terminations
noise v(tailp) vtailp lin 1 100k 100k
let in_tail = mean(onoise_spectrum)/10e3*1e12
echo "tail_noise_pa = $&in_tail"
noise v(ctr) vctr lin 1 100k 100k
let in_ctr = mean(onoise_spectrum)/10e3*1e12
echo "centre_noise_pa = $&in_ctr"

* tail-pair current against the 33.3 uA peak that R carries at these peaks;
* benches/thd.py reads the sum and gives the tails' harmonics in dBc of it
tran 20n 40u 20u 20n
linearize i(bswp) i(bswn)
let wave = 0.4/12e3*sin(2*3.14159265358979*1e5*time) + (i(bswp) - i(bswn))/2
set wr_singlescale
wrdata tail_wave.txt wave
.endc
.end
