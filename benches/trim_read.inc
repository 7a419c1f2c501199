* TRIM READING
* one fresh operating point at code trim_try, counted in trim_reads and kept
* in trim_seen and trim_seen_mv; trim_ok is 1 only for a valid reading
alter VCODE dc=$trim_try
set trim_ok = 0
op
let reading = v(vos)
let valid = abs(reading) lt 100
if valid
  set trim_ok = 1
  set trim_reading = "$&reading"
  set trim_seen = ( $trim_seen $trim_try )
  set trim_seen_mv = ( $trim_seen_mv $trim_reading )
end
let reads = $trim_reads + 1
set trim_reads = "$&reads"
