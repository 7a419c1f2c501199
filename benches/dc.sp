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

* SHADOW DEVICES
* The drawn core's devices are renumbered in its extraction, so each one's
* margin is read from a copy that sees the same terminal voltages.
ESAP sap 0 xdut.ap 0 1
ESAN san 0 xdut.an 0 1
ESUP sup 0 xdut.up 0 1
ESUN sun 0 xdut.un 0 1
ESSHP sshp 0 xdut.shp 0 1
ESSHN sshn 0 xdut.shn 0 1
ESLOADP sloadp 0 xdut.loadp 0 1
ESLOADN sloadn 0 xdut.loadn 0 1
ESERRP serrp 0 xdut.errp 0 1
ESERRN serrn 0 xdut.errn 0 1
ESSUMP ssump 0 xdut.sump 0 1
ESSUMN ssumn 0 xdut.sumn 0 1
ESDINP sdinp 0 xdut.xcore.dinp 0 1
ESDINN sdinn 0 xdut.xcore.dinn 0 1
ESDREPP sdrepp 0 xdut.xcore.drepp 0 1
ESDREPN sdrepn 0 xdut.xcore.drepn 0 1
ESSP ssp 0 xdut.xcore.sp 0 1
ESSN ssn 0 xdut.xcore.sn 0 1
XSINP sdinp inp sap 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSINN sdinn inn san 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSREPP sdrepp sshp sap 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSREPN sdrepn sshn san 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSCINP sloadp sup sdinp 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSCINN sloadn sun sdinn 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSCREPP serrp sup sdrepp 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSCREPN serrn sun sdrepn 0 sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XSSHP ssump serrp ssp 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XSSHN ssumn serrn ssn 0 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
XSSHIFTP sap ssp sshp sshp sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6
XSSHIFTN san ssn sshn sshn sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.6 ps=200.6

* gain and half of the 0.8 V differential full scale, as nodes the control
* block can read
VGAIN gain_node 0 {gain}
RGAIN gain_node 0 1meg
* 1 in a mismatch sample, whose rows read the gain alone
VMISMATCH mismatch_node 0 {MC_MM_SWITCH}
RMISMATCH mismatch_node 0 1meg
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
set nmos = ( xsinp xsrepp xscinp xscrepp xsshp xsinn xsrepn xscinn xscrepn xsshn xdut.xbias.xtailp1 xdut.xbias.xtailn1 xdut.xbias.xctr1 xdut.xota.xtail1 xdut.xota.xin1 xdut.xota.xin2 xdut.xota.xskp1 xdut.xota.xskn1 xdut.xota.xtail2 )
set pmos = ( xdut.xloadp.xld1 xdut.xloadp.xld2 xdut.xloadp.xldc1 xdut.xloadp.xldc2 xsshiftp xdut.xloadn.xld1 xdut.xloadn.xld2 xdut.xloadn.xldc1 xdut.xloadn.xldc2 xsshiftn xdut.xbias.xfdp1 xdut.xbias.xfdp2 xdut.xbias.xfdpc1 xdut.xbias.xfdpc2 xdut.xbias.xfdn1 xdut.xbias.xfdn2 xdut.xbias.xfdnc1 xdut.xbias.xfdnc2 xdut.xbias.xdsp1 xdut.xbias.xdsp2 xdut.xbias.xdspc1 xdut.xbias.xdspc2 xdut.xbias.xdsn1 xdut.xbias.xdsn2 xdut.xbias.xdsnc1 xdut.xbias.xdsnc2 xdut.xota.xld1 xdut.xota.xld2 xdut.xota.xcsp xdut.xota.xcsn )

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

let x = @vmismatch[dc]
set sample = "$&x"

* SATURATION MARGIN
* worst Vds - Vdsat at zero input and at both full-scale peaks; a device
* that cannot be read keeps -1 V and fails the row. Mismatch samples skip
* it and the IREF runs below, since no sampled row reads them.
set worst = 10
set inputs = ( 0 $full $minus_full )
set currents = ( 20 16 24 )
if $sample
  set inputs = ( )
  set currents = ( 20 )
end
foreach input $inputs
  alter vdif dc = $input
  op
  foreach device $nmos
    let margin = -1
    let margin = abs(@m.$device$nvds) - abs(@m.$device$nvdsat)
    let least = $worst
    if margin < least
      set worst = "$&margin"
      set worst_device = $device
      set worst_input = $input
    end
  end
  foreach device $pmos
    let margin = -1
    let margin = abs(@m.$device$pvds) - abs(@m.$device$pvdsat)
    let least = $worst
    if margin < least
      set worst = "$&margin"
      set worst_device = $device
      set worst_input = $input
    end
  end
end
if $sample eq 0
  let x = $worst*1000
  echo "sat_margin_mv = $&x"
  echo "least margin in $worst_device with $worst_input V in"
end

* GAIN AND CORE TRANSFER AT HALF SCALE
* at the bench's 20 uA, then with IREF 20 % low and 20 % high
foreach microamps $currents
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
