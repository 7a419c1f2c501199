* TRIM SEARCH
* The microcontroller's procedure at one gain, inputs at VCM: read the
* offset at the start code (trim_start if the deck sets it, else 0), jump by
* the reading over the nominal step while that improves it, then walk one
* code at a time towards zero offset while that improves it. The walk finds
* the best code where the true step is off the nominal one. It is skipped
* below 0.4 of the nominal step, half the smallest step that the trim_step
* row allows, since no neighbour can then read closer to zero, and it reuses
* a reading that a jump has taken. Positive codes lower the offset. The deck
* provides VCODE, the node vos (input-referred offset, mV) and the variable
* trim_step_mv, and finds trim_code and trim_offset_mv.
* trim_ok stays 0 unless every reading is fresh and below 100 mV, because a
* missing node leaves no vector and a dead or railed circuit reads far
* beyond any offset the trim can reach.
set trim_code = 0
if $?trim_start
  set trim_code = $trim_start
end
set trim_offset_mv = 0
set trim_reads = 0
set trim_seen = ( )
set trim_seen_mv = ( )
set trim_try = $trim_code
.include benches/trim_read.inc
if $trim_ok
  set trim_offset_mv = $trim_reading
end

* JUMPS
if $trim_ok
  repeat 4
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
    .include benches/trim_read.inc
    if $trim_ok eq 0
      break
    end

    if abs($trim_reading) lt abs($trim_offset_mv)
      set trim_code = $trim_try
      set trim_offset_mv = $trim_reading
    else
      break
    end
  end
end

* WALK
if $trim_ok
  repeat 4
    if abs($trim_offset_mv) le 0.4 * $trim_step_mv
      break
    end
    if $trim_offset_mv gt 0
      let target = $trim_code + 1
    else
      let target = $trim_code - 1
    end
    if (target gt 31) | (target lt -32)
      break
    end
    set trim_try = "$&target"

    set trim_known = 0
    set seenindex = 1
    foreach trim_code_seen $trim_seen
      if $trim_code_seen eq $trim_try
        set trim_known = 1
        set trim_reading = $trim_seen_mv[$seenindex]
      end
      let next = $seenindex + 1
      set seenindex = "$&next"
    end

    if $trim_known eq 0
      .include benches/trim_read.inc
      if $trim_ok eq 0
        break
      end
    end

    if abs($trim_reading) lt abs($trim_offset_mv)
      set trim_code = $trim_try
      set trim_offset_mv = $trim_reading
    else
      break
    end
  end
end
