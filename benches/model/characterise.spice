* ==============================================================================
* characterise.spice    input gain, decision time and phases
* ==============================================================================
* Runs after lockstep.spice on block.spice, with its trip, and the clock
* already moved 4 ns earlier. The comparators see six conversions:
*
*   0, 1     +150 mV                      plates read at the P1E fall of 1
*   2, 3     -150 mV                      plates read at the P1E fall of 3
*   4        5 mV beyond the trip point, on the far side of the next test
*   5        trip point plus its overdrive, decision time read
*
* The plates are the input capacitors' input-side plates, whose difference at
* the P1E fall is what the capacitors keep. All seven comparators hold one
* input in 0 to 3, as on the converter's shared pins. In 4 and 5 comparators
* 5 to 7 take the inputs of 3 to 1, as in the first half of the search, so
* that comparators 1 to 4 are tested under the tap charge that their trip
* points were found with. Their overdrives are 1, -1, 10 and -30 mV.

.control
setplot const
let overdrive = vector(7)
let overdrive[0] = 0.001
let overdrive[1] = -0.001
let overdrive[2] = 0.01
let overdrive[3] = -0.03

* six levels a comparator
foreach k 0 1 2 3 4 5 6
  let tested = $k
  if $k gt 3
    let tested = 6 - $k
  end
  let side = 1
  if overdrive[tested] lt 0
    let side = -1
  end
  let levels = vector(6)
  let levels[0] = 0.15
  let levels[1] = 0.15
  let levels[2] = -0.15
  let levels[3] = -0.15
  let levels[4] = trip[tested] - side * 0.005
  let levels[5] = trip[tested] + overdrive[tested]
  let wave_p = vector(2 + 4 * 5)
  let wave_n = vector(2 + 4 * 5)
  let wave_p[1] = 0.9 + levels[0] / 2
  let wave_n[1] = 0.9 - levels[0] / 2
  foreach j 1 2 3 4 5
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

let stop_at = first_fall + 6 * period_s - 0.1n
tran 50p $&stop_at
let half = v(vdd)[0] / 2

* phase edges
meas tran sample_1 when v(p1e) = half fall = 2
meas tran sample_3 when v(p1e) = half fall = 4
meas tran clock_5 when v(clk) = half fall = 6
meas tran sample_5 when v(p1e) = half fall = 6
meas tran latch_5 when v(pl) = half rise = 6
meas tran release_5 when v(pl) = half fall = 6
meas tran clock_rise_5 when v(clk) = half rise = 6
if release_5 lt latch_5 or clock_rise_5 lt clock_5 or latch_5 lt clock_5
  echo "characterise: phase edges of conversion 5 out of order"
  quit 1
end
let t_sample = (sample_5 - clock_5) * 1e9
let t_latch = (latch_5 - clock_5) * 1e9
let t_release = (release_5 - clock_rise_5) * 1e9

* every comparator
let plate_high = vector(7)
let plate_low = vector(7)
let decision = vector(7)
foreach k 0 1 2 3 4 5 6
  let index = $k + 1
  let plates = v(xcomp{$&index}.xsampler_xp) - v(xcomp{$&index}.xsampler_xn)
  meas tran plate_value find plates at = sample_1
  let plate_high[$k] = plate_value
  meas tran plate_value find plates at = sample_3
  let plate_low[$k] = plate_value
end
foreach k 0 1 2 3
  let index = $k + 1
  let output = v(t{$&index})
  let decided = -1
  if overdrive[$k] gt 0
    meas tran decided when output = half rise = last
  else
    meas tran decided when output = half fall = last
  end
  if decided lt latch_5 or decided gt release_5
    echo "characterise: T$&index made no decision in conversion 5's latch window"
    quit 1
  end
  let decision[$k] = (decided - latch_5) * 1e9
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
end
foreach k 0 1 2 3
  let index = $k + 1
  let value = decision[$k]
  echo "decision_$&index = $&value"
  let value = overdrive[$k]
  echo "overdrive_$&index = $&value"
end
destroy all
.endc
