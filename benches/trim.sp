Tanlix offset after the trim search at every gain, kept at the corner
.include spice/tanlix.sp

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

VINP inp_src 0 1.65
VINN inn_src 0 1.65
RSRCP inp_src inp 1k
RSRCN inn_src inn 1k

.include benches/fixture.inc
.include benches/trim_lines.inc

* GAIN SELECT
* VGAIN holds the gain, so that the control block can step through them
VGAIN gain_select 0 2
BSEL0 sel0 0 v = v(vddd) * (abs(v(gain_select) - 2) < 0.5 ? 1 : 0)
BSEL1 sel1 0 v = v(vddd) * (abs(v(gain_select) - 4) < 0.5 ? 1 : 0)
BSEL2 sel2 0 v = v(vddd) * (abs(v(gain_select) - 8) < 0.5 ? 1 : 0)
BSEL3 sel3 0 v = v(vddd) * (abs(v(gain_select) - 16) < 0.5 ? 1 : 0)
BSEL4 sel4 0 v = v(vddd) * (abs(v(gain_select) - 32) < 0.5 ? 1 : 0)

* OFFSET, INPUT REFERRED, mV
BVOS vos 0 v = 1000 * v(od) / v(gain_select)

* KLU solves these operating points about a sixth faster than Sparse and
* gives the same figures. No bench that runs .noise takes it.
.options klu

.control
set num_threads=1
set trim_step_mv = 0.5

* corner conditions, from the header before anything moves
set corner_temp = $temp
let supply = @vdda[dc]
set corner_vdd = "$&supply"
let supply = @vddd[dc]
set corner_vddd = "$&supply"

* SEARCH AT 27 C AND 3.3 V, EVERY GAIN
* from gain 32 down, each gain starting at the code of the one above, since
* the offsets of neighbouring gains differ by a code or two at most
option temp=27
alter VDDA dc=3.3
alter VDDD dc=1.8
set codes = ( )
set searched = ( )
foreach gain 32 16 8 4 2
  alter VGAIN dc=$gain
  .include benches/trim_search.inc
  set trim_start = $trim_code
  set codes = ( $codes $trim_code )
  set searched = ( $searched $trim_offset_mv )
  echo "trim_reads = $trim_reads"
  echo "trim_search_ok = $trim_ok"
end

* RESIDUAL AT THE CORNER'S SUPPLY AND TEMPERATURE
* At tt the corner is the search's own condition, so its readings stand.
let same_conditions = ($corner_temp eq 27) & ($corner_vdd eq 3.3) & ($corner_vddd eq 1.8)
set same = "$&same_conditions"
option temp=$corner_temp
alter VDDA dc=$corner_vdd
alter VDDD dc=$corner_vddd
set index = 1
foreach gain 32 16 8 4 2
  echo "trim_code_g$gain = $codes[$index]"
  if $same
    echo "offset_trimmed_mv = $searched[$index]"
  else
    alter VGAIN dc=$gain
    alter VCODE dc=$codes[$index]
    op
    let residual = v(vos)
    echo "offset_trimmed_mv = $&residual"
  end
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
