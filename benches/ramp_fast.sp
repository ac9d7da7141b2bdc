* ramp_fast: 200-conversion differential ramp at 125 MS/s, whole converter
* ==============================================================================
* ramp_fast.sp    full-scale ramp at the stretch rate
* ==============================================================================

.param period = 8n

.control
let stop_time = 1636n
.endc

.include $ROOT/benches/include/ramp_input.spice

.end
