Tanlix DC gain error, core transfer and saturation margins
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VCMIN cmin 0 1.65
VDIF dif 0 0
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

* gain and half of the 0.8 V differential full scale, as nodes the control
* block can read
VGAIN gain_node 0 {gain}
RGAIN gain_node 0 1meg
VHALF half_node 0 {0.4/gain}
RHALF half_node 0 1meg

.control
set num_threads=1
set nvds = ".msky130_fd_pr__nfet_g5v0d10v5[vds]"
set nvdsat = ".msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
set pvds = ".msky130_fd_pr__pfet_g5v0d10v5[vds]"
set pvdsat = ".msky130_fd_pr__pfet_g5v0d10v5[vdsat]"

* devices whose terminals carry the signal; the Sooch mains of tanlix_bias
* sit below saturation by design and carry no signal
set nmos = ( xcore.xinp1 xcore.xinp2 xcore.xrepp1 xcore.xrepp2 xcore.xcinp xcore.xcrepp xcore.xshp xcore.xinn1 xcore.xinn2 xcore.xrepn1 xcore.xrepn2 xcore.xcinn xcore.xcrepn xcore.xshn xbias.xtailp1 xbias.xtailn1 xbias.xctr1 xota.xtail1 xota.xin1 xota.xin2 xota.xskp1 xota.xskn1 xota.xtail2 )
set pmos = ( xcore.xldp1 xcore.xldp2 xcore.xldcp1 xcore.xldcp2 xcore.xshiftp1 xcore.xldn1 xcore.xldn2 xcore.xldcn1 xcore.xldcn2 xcore.xshiftn1 xbias.xfdp1 xbias.xfdp2 xbias.xfdpc1 xbias.xfdpc2 xbias.xfdn1 xbias.xfdn2 xbias.xfdnc1 xbias.xfdnc2 xbias.xdsp1 xbias.xdsp2 xbias.xdspc1 xbias.xdspc2 xbias.xdsn1 xbias.xdsn2 xbias.xdsnc1 xbias.xdsnc2 xota.xld1 xota.xld2 xota.xcsp xota.xcsn )

op
let x = v(gain_node)
set gain = "$&x"
let x = v(half_node)
set half = "$&x"
let x = -v(half_node)
set minus_half = "$&x"
let x = 2*v(half_node)
set full = "$&x"
let x = -2*v(half_node)
set minus_full = "$&x"

* OPERATING POINT AT ZERO INPUT
let x = v(xdut.senp)
echo "ota_vip = $&x"
let x = v(xdut.senn)
echo "ota_vin = $&x"
let x = v(xdut.xota.tail)
echo "ota_tail = $&x"
let x = v(xdut.xota.x1p)
echo "ota_x1p = $&x"
let x = v(xdut.xota.x1n)
echo "ota_x1n = $&x"
let x = v(outp)
echo "ota_vop = $&x"
let x = v(outn)
echo "ota_von = $&x"
let x = v(xdut.vcmc)
echo "ota_vcmc = $&x"
let x = v(xdut.ap)
echo "core_ap = $&x"
let x = v(xdut.sump)
echo "core_sump = $&x"
let x = v(xdut.cr)
echo "core_cr = $&x"

* SATURATION MARGIN
* worst Vds - Vdsat at zero input and at both full-scale peaks; a device
* that cannot be read keeps -1 V and fails the row
set worst = 10
foreach input 0 $full $minus_full
  alter vdif dc = $input
  op
  foreach device $nmos
    let margin = -1
    let margin = abs(@m.xdut.$device$nvds) - abs(@m.xdut.$device$nvdsat)
    let least = $worst
    if margin < least
      set worst = "$&margin"
      set worst_device = $device
      set worst_input = $input
    end
  end
  foreach device $pmos
    let margin = -1
    let margin = abs(@m.xdut.$device$pvds) - abs(@m.xdut.$device$pvdsat)
    let least = $worst
    if margin < least
      set worst = "$&margin"
      set worst_device = $device
      set worst_input = $input
    end
  end
end
let x = $worst*1000
echo "sat_margin_mv = $&x"
echo "least margin in $worst_device with $worst_input V in"

* GAIN AND CORE TRANSFER AT HALF SCALE
* at the bench's 20 uA, then with IREF 20 % low and 20 % high
foreach microamps 20 16 24
  let x = $microamps*1e-6
  alter iref dc = $&x
  alter vdif dc = $minus_half
  op
  let x = v(od)
  set out_lo = "$&x"
  let x = v(id)
  set in_lo = "$&x"
  let x = v(xdut.xcore.sp) - v(xdut.xcore.sn)
  set r_lo = "$&x"
  alter vdif dc = $half
  op
  let gain_error = ((v(od) - $out_lo)/(v(id) - $in_lo)/$gain - 1)*100
  let transfer = (v(xdut.xcore.sp) - v(xdut.xcore.sn) - $r_lo)/(v(id) - $in_lo)
  if $microamps = 20
    echo "gain_error_pct = $&gain_error"
    echo "r_transfer = $&transfer"
  else
    echo "gain_error_pct_iref$microamps = $&gain_error"
  end
end
.endc
.end
