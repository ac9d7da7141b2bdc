* offset: residual input-referred offset of comparator 4 after auto-zero
* ==============================================================================
* offset.sp    trip point of comparator 4 by bisection
* ==============================================================================
* Comparator 4 compares tap 4 with itself, so its trip point is its own offset
* with no ladder error in it. All seven comparators load the input and clocks.

.include $ROOT/benches/include/trial_input.spice

.control
set num_threads=1
save v(t4) v(vdd) v(xadc.pl) v(xadc.xcomp4.a2p) v(xadc.xcomp4.a2n)
set thr         = 0
set window      = 0.012
set wide        = 0.05
set steps       = 6
set node        = v(t4)
set first_mode  = 0
set first_value = 0
set probe       = "v(xadc.xcomp4.a2p) - v(xadc.xcomp4.a2n)"
set probe_clock = v(xadc.pl)
.endc

.include $ROOT/benches/include/bisect.spice

* The gain at the latch instant is taken from the two window-end trials of the
* search, either side of the threshold, to save two transients.
.control
let offset_mv = $trip * 1000
print offset_mv
let gain_at_pl = ($probe_high - $probe_low) / (2 * $window)
print gain_at_pl
.endc

.end
