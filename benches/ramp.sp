* ramp: 200-conversion differential ramp at 100 MS/s, whole converter
* ==============================================================================
* ramp.sp    slow full-scale ramp, codes, DNL and power
* ==============================================================================

.param period = 10n

.control
let stop_time = 2045n
.endc

.include $ROOT/benches/include/ramp_input.spice

.end
