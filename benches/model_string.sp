Tanlix feedback string alone for the model: resistance and pole to each tap

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VSEL4 sel4 0 0

* Outputs swing 0.4 V differential about the OTA inputs' operating point,
* the half-scale swing at every gain. The summing nodes are held there, as
* the loop holds the sensed tap, so the current flows through the force
* switch and the sense nodes carry none.
VCMOUT cmout 0 1.665
VOD od 0 0 ac 1
EOUTP outp cmout od 0 0.5
EOUTN outn cmout od 0 -0.5
VSUMP sump 0 1.665
VSUMN sumn 0 1.665

XRL outp outn sump sumn senp senn sel0 sel1 sel2 sel3 sel4 vddd vdda 0 tanlix_rl_array

.control
set num_threads=1
set ohm = "_ohm"
set hz = "_hz"
op
let x = v(vddd)
set high = "$&x"
foreach tap 2 4 8 16 32
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  if $tap = 2
    alter vsel0 dc = $high
  end
  if $tap = 4
    alter vsel1 dc = $high
  end
  if $tap = 8
    alter vsel2 dc = $high
  end
  if $tap = 16
    alter vsel3 dc = $high
  end
  if $tap = 32
    alter vsel4 dc = $high
  end
  alter vod dc = -0.2
  op
  let x = v(outp) - v(outn) - v(senp) + v(senn)
  set drop_lo = "$&x"
  let x = (i(vsump) - i(vsumn))/2
  set isum_lo = "$&x"
  alter vod dc = 0.2
  op
  let rl_ohm = abs((v(outp) - v(outn) - v(senp) + v(senn) - $drop_lo)/((i(vsump) - i(vsumn))/2 - $isum_lo))
  echo "string_rl$tap$ohm = $&rl_ohm"
  alter vod dc = 0
  ac dec 20 10k 200meg
  let z = (v(outp) - v(outn) - v(senp) + v(senn))/((i(vsump) - i(vsumn))/2)
  let z_db = db(z)
  let pole_hz = -1
  meas ac z0_db find z_db at=10k
  let edge = z0_db - 3
  meas ac pole_hz when z_db=edge fall=1
  echo "string_pole$tap$hz = $&pole_hz"
end
.endc
.end
