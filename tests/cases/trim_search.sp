Behavioural offset against trim code for the trim search
* The test puts its offset expression in place of OFFSET_EXPRESSION.
VCODE code 0 0
RCODE code 0 1meg
BVOS vos 0 v = OFFSET_EXPRESSION
RVOS vos 0 1meg

.control
set num_threads=1
set trim_step_mv = 0.5
.include benches/trim_search.inc
echo "trim_ok=$trim_ok trim_code=$trim_code trim_offset_mv=$trim_offset_mv trim_reads=$trim_reads"
.endc
.end
