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
set thr        = 0
set window     = 0.012
set wide       = 0.05
set steps      = 7
set node       = v(t4)
set first_mode = 0
set first_value = 0
.endc

.include $ROOT/benches/include/bisect.spice

.control
let offset_mv = $trip * 1000
print offset_mv

* gain at the latch instant, from 5 mV either side of the trip point
foreach side -1 1
  let vt = $trip + $side * 0.005
  alterparam vfirst = $&vt
  alterparam vtest = $&vt
  reset
  tran 50p 19.9n
  let half = v(vdd)[0] / 2
  meas tran pl_rise when v(xadc.pl) = half rise = 2
  let latch_in = v(xadc.xcomp4.a2p) - v(xadc.xcomp4.a2n)
  meas tran at_pl find latch_in at = pl_rise
  if $side lt 0
    set latch_low = "$&at_pl"
  else
    set latch_high = "$&at_pl"
  end
  destroy all
end
let gain_at_pl = ($latch_high - $latch_low) / 0.01
print gain_at_pl
.endc

.end
