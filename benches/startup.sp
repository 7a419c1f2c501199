Tanlix start-up with VDDD before or after VDDA
.include spice/tanlix.sp

* VDDA ramps at 25 us, VDDD vddd_delay_us later (negative: earlier)
.param gain=16
.param t_vdda=25u
.param delay_us={vddd_delay_us}
.param t_vddd={25u + delay_us*1u}
.param t_late={max(t_vdda, t_vddd) + 1u}
.param t_step={t_late + 20u}
VDDA vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + 1u} {vdd})
VDDD vddd 0 pwl(0 0 {t_vddd} 0 {t_vddd + 1u} {vddd})

* 10 mV differential step 20 us after the later supply
VCMIN cmin 0 1.65
VDIF dif 0 pwl(0 0 {t_step} 0 {t_step + 100n} 10m)
EINP inp_src cmin dif 0 0.5
EINN inn_src cmin dif 0 -0.5
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/drive.inc

.tran 20n {t_step + 21u}

.meas tran vocm find v(oc) at={t_step}
.meas tran vocm_error_mv param='(vocm-1.65)*1000'
.meas tran out_before find v(od) at={t_step}
.meas tran out_after find v(od) at={t_step + 20u}
.meas tran in_before find v(id) at={t_step}
.meas tran in_after find v(id) at={t_step + 20u}
.meas tran gain_error_pct param='((out_after-out_before)/(in_after-in_before)/gain-1)*100'

.control
set num_threads=1
.endc
.end
