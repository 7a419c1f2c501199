Tanlix feedback array switch testbench
.include spice/tanlix_rl_array.sp

* gain 16 unless --at gain=32 asks for the gain-32 tap
.param gain=16

* SUPPLIES AND SELECT, GAIN 16 OR 32
Vdda_3v0 vdda_3v0 0 3.0
Vdda_3v6 vdda_3v6 0 3.6
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Esel3 sel3 0 vddd 0 {gain == 16 ? 1 : 0}
Esel4 sel4 0 vddd 0 {gain == 32 ? 1 : 0}
Vcm cm 0 1.65

* ON-RESISTANCE AT 3.0 V
* A 1 uA test current enters the force switch on the P side and the sense
* switch on the N side. A high-gain loop moves OUT so that the opposite
* switch, which carries no current, holds the tap at 1.65 V.
Iforce_3v0 0 sump_3v0 1u
Isense_3v0 0 senn_3v0 1u
Ehold_p_3v0 outp_3v0 cm cm senp_3v0 1e6
Ehold_n_3v0 outn_3v0 cm cm sumn_3v0 1e6
X3v0 outp_3v0 outn_3v0 sump_3v0 sumn_3v0 senp_3v0 senn_3v0 0 0 0 sel3 sel4 vddd vdda_3v0 0 tanlix_rl_array

* ON-RESISTANCE AT 3.6 V
Iforce_3v6 0 sump_3v6 1u
Isense_3v6 0 senn_3v6 1u
Ehold_p_3v6 outp_3v6 cm cm senp_3v6 1e6
Ehold_n_3v6 outn_3v6 cm cm sumn_3v6 1e6
X3v6 outp_3v6 outn_3v6 sump_3v6 sumn_3v6 senp_3v6 senn_3v6 0 0 0 sel3 sel4 vddd vdda_3v6 0 tanlix_rl_array

* WELL LEAKAGE AT FULL SCALE
Voutp outp 0 2.05
Voutn outn 0 1.25
Xleak outp outn cm cm cm cm 0 0 0 sel3 sel4 vddd vdda 0 tanlix_rl_array

* ngspice adds gmin across every junction, and the default 1e-12 S would
* carry ten times the model leakage of these wells.
.option gmin=1e-15

.save v(sump_3v0) v(senp_3v0) v(sumn_3v0) v(senn_3v0)
.save v(sump_3v6) v(senp_3v6) v(sumn_3v6) v(senn_3v6)

.control
set num_threads=1
op

let ron_force_3v0_kohm = (v(sump_3v0) - v(senp_3v0)) / 1u / 1k
let ron_sense_3v0_kohm = (v(senn_3v0) - v(sumn_3v0)) / 1u / 1k
let ron_force_3v6_kohm = (v(sump_3v6) - v(senp_3v6)) / 1u / 1k
let ron_sense_3v6_kohm = (v(senn_3v6) - v(sumn_3v6)) / 1u / 1k

* CURRENT INTO THE SWITCHED WELLS
* Every device whose well follows its tap or OUT, on both sides, the selected
* tap's set and the gain-32 capacitor switch included. Junction leakage comes
* out negative, so a forward-biased well shows up as a large negative
* well_leak_na.
set pfet = ".msky130_fd_pr__pfet_g5v0d10v5"
set devices = ( xs2.xforce xs2.xsense xs2.xwell_tie xs4.xforce xs4.xsense xs4.xwell_tie xs8.xforce xs8.xsense xs8.xwell_tie xs16.xforce xs16.xsense xs16.xwell_tie xs32.xforce xs32.xsense xs32.xwell_tie xsc32.xseries xsc32.xwell_tie xsc32.xreset xsc32.xreset_tie )
let well_leak = 0
foreach side xsidep xsiden
  foreach device $devices
    foreach current [ibd] [ibs] [isub] [igidl] [igisl]
      let well_leak = well_leak + @m.xleak.{$side}.{$device}{$pfet}{$current}
    end
  end
end
let well_leak_na = -well_leak / 1n

print ron_force_3v0_kohm
print ron_sense_3v0_kohm
print ron_force_3v6_kohm
print ron_sense_3v6_kohm
print well_leak_na
.endc
.end
