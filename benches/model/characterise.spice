* ==============================================================================
* characterise.spice    input gain, reference kick, memory, decision, phases
* ==============================================================================
* Runs after lockstep.spice on block.spice, with its trip and gain_pl, and the
* clock already moved 4 ns earlier. The comparators see thirteen conversions:
*
*   0, 1     each at its trip point       latch input read at PL of 1
*   2, 3     +150 mV                      plates read at the P1E fall of 3
*   4, 5     -150 mV                      plates read at the P1E fall of 5
*   6        each at its trip point       latch input read, after -150 mV
*   7, 8     1 to 4 at their trip points, 5 to 7 with their partners
*   9, 10    4 to 7 at their trip points, 1 to 3 with their partners
*   11       5 mV beyond the trip point, on the far side of the next test
*   12       trip point plus its overdrive, decision time read
*
* The plates are the input capacitors' input-side plates, whose difference at
* the P1E fall is what the capacitors keep.
*
* Tap k carries comparator k's VRP plate and comparator 8-k's VRN plate. In
* the converter both hold the one input, and in amplify they bring tap k a
* charge of 2 C (tap k - 0.9 V) at every input level. Where each comparator
* sits at its own trip point they bring none, so in conversions 8 and 10 the
* partner 8-k of each comparator read takes its input, which gives its taps
* the converter's charge. The latch input read there against conversion 1
* gives the shift of the trip point that this charge makes.
*
* The overdrives of the decision test are 1, -1, 3, 10, -10, 30 and 100 mV
* for comparators 1 to 7.

.control
setplot const
let overdrive = vector(7)
let overdrive[0] = 0.001
let overdrive[1] = -0.001
let overdrive[2] = 0.003
let overdrive[3] = 0.01
let overdrive[4] = -0.01
let overdrive[5] = 0.03
let overdrive[6] = 0.1

* thirteen levels a comparator
foreach k 0 1 2 3 4 5 6
  let side = 1
  if overdrive[$k] lt 0
    let side = -1
  end
  let partner = 6 - $k
  let first_half = trip[$k]
  let second_half = trip[$k]
  if $k gt 3
    let first_half = trip[partner]
  end
  if $k lt 3
    let second_half = trip[partner]
  end
  let levels = vector(13)
  let levels[0] = trip[$k]
  let levels[1] = trip[$k]
  let levels[2] = 0.15
  let levels[3] = 0.15
  let levels[4] = -0.15
  let levels[5] = -0.15
  let levels[6] = trip[$k]
  let levels[7] = first_half
  let levels[8] = first_half
  let levels[9] = second_half
  let levels[10] = second_half
  let levels[11] = trip[$k] - side * 0.005
  let levels[12] = trip[$k] + overdrive[$k]
  let wave_p = vector(2 + 4 * 12)
  let wave_n = vector(2 + 4 * 12)
  let wave_p[1] = 0.9 + levels[0] / 2
  let wave_n[1] = 0.9 - levels[0] / 2
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12
    let at = first_fall + ($j - 1) * period_s + 3n
    let wave_p[4 * $j - 2] = at
    let wave_p[4 * $j - 1] = 0.9 + levels[$j - 1] / 2
    let wave_p[4 * $j] = at + 0.2n
    let wave_p[4 * $j + 1] = 0.9 + levels[$j] / 2
    let wave_n[4 * $j - 2] = at
    let wave_n[4 * $j - 1] = 0.9 - levels[$j - 1] / 2
    let wave_n[4 * $j] = at + 0.2n
    let wave_n[4 * $j + 1] = 0.9 - levels[$j] / 2
  end
  let index = $k + 1
  alter @vinp{$&index}[pwl] = [ $&wave_p ]
  alter @vinn{$&index}[pwl] = [ $&wave_n ]
end

let stop_at = first_fall + 13 * period_s - 0.1n
tran 50p $&stop_at
let half = v(vdd)[0] / 2

* phase edges
meas tran latch_1 when v(pl) = half rise = 2
meas tran sample_3 when v(p1e) = half fall = 4
meas tran sample_5 when v(p1e) = half fall = 6
meas tran latch_6 when v(pl) = half rise = 7
meas tran latch_8 when v(pl) = half rise = 9
meas tran latch_10 when v(pl) = half rise = 11
meas tran clock_12 when v(clk) = half fall = 13
meas tran sample_12 when v(p1e) = half fall = 13
meas tran latch_12 when v(pl) = half rise = 13
meas tran release_12 when v(pl) = half fall = 13
meas tran clock_rise_12 when v(clk) = half rise = 13
if release_12 lt latch_12 or clock_rise_12 lt clock_12 or latch_12 lt clock_12
  echo "characterise: phase edges of conversion 12 out of order"
  quit 1
end
let t_sample = (sample_12 - clock_12) * 1e9
let t_latch = (latch_12 - clock_12) * 1e9
let t_release = (release_12 - clock_rise_12) * 1e9

* every comparator
let plate_high = vector(7)
let plate_low = vector(7)
let latch_free = vector(7)
let latch_after = vector(7)
let latch_kicked = vector(7)
let decision = vector(7)
foreach k 0 1 2 3 4 5 6
  let index = $k + 1
  let plates = v(xcomp{$&index}.xsampler_xp) - v(xcomp{$&index}.xsampler_xn)
  meas tran plate_value find plates at = sample_3
  let plate_high[$k] = plate_value
  meas tran plate_value find plates at = sample_5
  let plate_low[$k] = plate_value
  let latch_input = v(xcomp{$&index}.a2p) - v(xcomp{$&index}.a2n)
  meas tran latch_value find latch_input at = latch_1
  let latch_free[$k] = latch_value
  meas tran latch_value find latch_input at = latch_6
  let latch_after[$k] = latch_value
  if $k le 3
    meas tran latch_value find latch_input at = latch_8
  else
    meas tran latch_value find latch_input at = latch_10
  end
  let latch_kicked[$k] = latch_value
  let output = v(t{$&index})
  let decided = -1
  if overdrive[$k] gt 0
    meas tran decided when output = half rise = last
  else
    meas tran decided when output = half fall = last
  end
  if decided lt latch_12 or decided gt release_12
    echo "characterise: T$&index made no decision in conversion 12's latch window"
    quit 1
  end
  let decision[$k] = (decided - latch_12) * 1e9
end

* results, one "name = value" line each
echo "t_sample = $&t_sample"
echo "t_latch = $&t_latch"
echo "t_release = $&t_release"
foreach k 0 1 2 3 4 5 6
  let index = $k + 1
  let value = plate_high[$k]
  echo "plate_high_$&index = $&value"
  let value = plate_low[$k]
  echo "plate_low_$&index = $&value"
  let value = latch_free[$k]
  echo "latch_free_$&index = $&value"
  let value = latch_after[$k]
  echo "latch_after_$&index = $&value"
  let value = latch_kicked[$k]
  echo "latch_kicked_$&index = $&value"
  let value = decision[$k]
  echo "decision_$&index = $&value"
  let value = overdrive[$k]
  echo "overdrive_$&index = $&value"
end
destroy all
.endc
