* TRIM SEARCH
* The microcontroller's procedure at one gain, inputs at VCM: read the
* offset at code 0, jump by the offset over the nominal step, and keep
* jumping while the reading improves. Positive codes lower the offset. The
* deck provides VCODE, the node vos (input-referred offset, mV) and the
* variable trim_step_mv, and finds trim_code and trim_offset_mv.
* trim_ok stays 0 unless every reading is fresh and below 100 mV, because a
* missing node leaves no vector and a dead or railed circuit reads far
* beyond any offset the trim can reach.
set trim_ok = 0
set trim_code = 0
set trim_offset_mv = 0
set trim_reads = 1
alter VCODE dc=0
op
let reading = v(vos)
let valid = abs(reading) lt 100
if valid
  set trim_ok = 1
  set trim_offset_mv = "$&reading"
end

if $trim_ok
  repeat 6
    let target = $trim_code + nint($trim_offset_mv / $trim_step_mv)
    if target gt 31
      let target = 31
    end
    if target lt -32
      let target = -32
    end
    if target eq $trim_code
      break
    end

    set trim_try = "$&target"
    alter VCODE dc=$trim_try
    set trim_ok = 0
    op
    let reading = v(vos)
    let valid = abs(reading) lt 100
    if valid
      set trim_ok = 1
    end
    let reads = $trim_reads + 1
    set trim_reads = "$&reads"
    if $trim_ok eq 0
      break
    end

    if abs(reading) lt abs($trim_offset_mv)
      set trim_code = $trim_try
      set trim_offset_mv = "$&reading"
    else
      break
    end
  end
end
