Tanlix whole circuit in transient, output amplitude against the selected gain
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* 100 kHz differential sine, 0.4 V peak differential at the output
VINP inp_src 0 dc 1.65 sin(1.65 {0.2/gain} 100k)
VINN inn_src 0 dc 1.65 sin(1.65 {-0.2/gain} 100k)
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

* GAIN PINS
EGAIN2 gain2 0 vddd 0 {gain == 32 ? 1 : 0}
EGAIN1 gain1 0 vddd 0 {gain == 8 || gain == 16 ? 1 : 0}
EGAIN0 gain0 0 vddd 0 {gain == 4 || gain == 16 ? 1 : 0}

.include benches/ctrl.inc

.tran 10n 40u 0 10n

* last two periods, after 20 us of settling
.meas tran out_max max v(od) from=20u to=40u
.meas tran out_min min v(od) from=20u to=40u
.meas tran in_max max v(id) from=20u to=40u
.meas tran in_min min v(id) from=20u to=40u
.meas tran gain_measured param='(out_max-out_min)/(in_max-in_min)'
.meas tran gain_error_pct param='(gain_measured/gain-1)*100'

.control
set num_threads=1
.endc
.end
