* ==============================================================================
* lockstep.spice    seven trip points searched together
* ==============================================================================
* Set before including, in the const plot: serial (0: comparator k on its own
* sources vinpk and vinnk, two conversions a trial; 1: the converter's one
* source pair vinp and vinn, which presents the seven levels in one rising
* sequence after a first conversion at level 1), the vectors centre (seven
* expected trip points, V) and follow (-1 where the comparator is searched,
* else the index from 0 of the comparator whose test level it takes), and
* the variables window, steps and prior (serial 0 only: the first conversion
* of a trial sits this far from the second, 0 for none). Leaves the vector
* trip, which is 0 for a comparator that follows another.
*
* Each comparator is bisected from its centre over the window. A window end
* that the bisection reaches without trying it is tried at the end, so no
* trip point is reported at an untried edge. Where that end does not
* bracket, the window grows on that side to 50 mV and then to 250 mV from
* the centre, its new end is tried first, and the bisection starts again with
* two more steps for each widening. A comparator still not bracketed fails
* the run. Each comparator keeps its own state, and every trial carries all
* seven.
*
* As in the lone search, the clock and the input steps are moved 4 ns
* earlier. Where the file is included more than once, only the first
* inclusion resets the circuit and moves the clock, because a reset undoes
* every alter, the bridges of the pins among them. Then and each level is read 0.1 ns before the falling CLK edge after its
* sample, where the encoder captures it. Inputs change 3 ns after a falling
* edge, in the amplify phase.

.control
if $?clock_moved
else
  reset
end
setplot const
let clock = @vclk[pulse]
if length(clock) ne 7
  echo "lockstep: vclk is not the pulse of the block or converter fixture"
  quit 1
end
let period_s = clock[6]
if $?clock_moved
  let first_fall = clock[2]
else
  let first_fall = clock[2] - 4n
  let clock_low = clock[0]
  let clock_high = clock[1]
  let clock_rise = clock[3]
  let clock_fall = clock[4]
  let clock_width = clock[5]
  alter @vclk[pulse] = [ $&clock_low $&clock_high $&first_fall $&clock_rise $&clock_fall $&clock_width $&period_s ]
  set clock_moved
end

* stage 0: bisecting, 1: trying the low end, 2: trying the high end, 3: done
let stage = vector(7) * 0
let widened = vector(7) * 0
let step_limit = vector(7) * 0 + $steps
let count = vector(7) * 0
let lo = centre - $window
let hi = centre + $window
let lo_tried = vector(7) * 0
let hi_tried = vector(7) * 0
let tried = vector(7) * 0
let high = vector(7) * 0
let widths = vector(3)
let widths[0] = $window
let widths[1] = 0.05
let widths[2] = 0.25
let trials = 0
let finished = 0
foreach k 0 1 2 3 4 5 6
  if follow[$k] ge 0
    let stage[$k] = 3
  end
end

dowhile finished eq 0

* trial levels
  foreach k 0 1 2 3 4 5 6
    if stage[$k] eq 0
      let tried[$k] = (lo[$k] + hi[$k]) / 2
    end
    if stage[$k] eq 1
      let tried[$k] = lo[$k]
    end
    if stage[$k] eq 2
      let tried[$k] = hi[$k]
    end
  end
  foreach k 0 1 2 3 4 5 6
    if follow[$k] ge 0
      let leader = follow[$k]
      let tried[$k] = tried[leader]
    end
  end

* one transient
  if $serial eq 1
    let count_levels = 1 + 7 * $repeat
    let levels = vector(count_levels)
    let levels[0] = tried[0]
    foreach k 0 1 2 3 4 5 6
      foreach r 1 2
        if $r le $repeat
          let levels[$k * $repeat + $r] = tried[$k]
        end
      end
    end
    let wave_p = vector(2 + 4 * (count_levels - 1))
    let wave_n = vector(2 + 4 * (count_levels - 1))
    let wave_p[1] = 0.9 + levels[0] / 2
    let wave_n[1] = 0.9 - levels[0] / 2
    let j = 1
    dowhile j lt count_levels
      let at = first_fall + (j - 1) * period_s + 3n
      let wave_p[4 * j - 2] = at
      let wave_p[4 * j - 1] = 0.9 + levels[j - 1] / 2
      let wave_p[4 * j] = at + 0.2n
      let wave_p[4 * j + 1] = 0.9 + levels[j] / 2
      let wave_n[4 * j - 2] = at
      let wave_n[4 * j - 1] = 0.9 - levels[j - 1] / 2
      let wave_n[4 * j] = at + 0.2n
      let wave_n[4 * j + 1] = 0.9 - levels[j] / 2
      let j = j + 1
    end
    alter @vinp[pwl] = [ $&wave_p ]
    alter @vinn[pwl] = [ $&wave_n ]
    let stop_at = first_fall + count_levels * period_s - 0.1n
  else
    foreach k 0 1 2 3 4 5 6
      let before = tried[$k] + $prior
      let wave_p = vector(6)
      let wave_n = vector(6)
      let wave_p[1] = 0.9 + before / 2
      let wave_n[1] = 0.9 - before / 2
      let wave_p[2] = first_fall + 3n
      let wave_n[2] = first_fall + 3n
      let wave_p[3] = wave_p[1]
      let wave_n[3] = wave_n[1]
      let wave_p[4] = first_fall + 3.2n
      let wave_n[4] = first_fall + 3.2n
      let wave_p[5] = 0.9 + tried[$k] / 2
      let wave_n[5] = 0.9 - tried[$k] / 2
      let index = $k + 1
      alter @vinp{$&index}[pwl] = [ $&wave_p ]
      alter @vinn{$&index}[pwl] = [ $&wave_n ]
    end
    let stop_at = first_fall + 2 * period_s - 0.1n
  end
  tran 50p $&stop_at
  let trials = trials + 1

* read every comparator
  let half = v(vdd)[0] / 2
  foreach k 0 1 2 3 4 5 6
    let index = $k + 1
    if $serial eq 1
      let read_at = first_fall + (($k + 1) * $repeat + 1) * period_s - 0.1n
    else
      let read_at = stop_at
    end
    let level = -100
    meas tran level find v(t{$&index}) at = $&read_at
    if level lt -50
      echo "lockstep: T$&index could not be read at $&read_at s"
      quit 1
    end
    let high[$k] = 0
    if level gt half
      let high[$k] = 1
    end
  end
  destroy all

* next state of every comparator
  foreach k 0 1 2 3 4 5 6
    let current = stage[$k]
    if current eq 0
      if high[$k] eq 1
        let hi[$k] = tried[$k]
        let hi_tried[$k] = 1
      else
        let lo[$k] = tried[$k]
        let lo_tried[$k] = 1
      end
      let count[$k] = count[$k] + 1
    end
    if current eq 1
      if high[$k] eq 1
        let widened[$k] = widened[$k] + 1
        if widened[$k] gt 2
          let index = $k + 1
          echo "lockstep: comparator $&index has no trip point within 250 mV of its centre"
          quit 1
        end
        let hi[$k] = lo[$k]
        let hi_tried[$k] = 1
        let lo[$k] = centre[$k] - widths[widened[$k]]
        let count[$k] = 0
        let step_limit[$k] = $steps + 2 * widened[$k]
      else
        let lo_tried[$k] = 1
      end
    end
    if current eq 2
      if high[$k] eq 0
        let widened[$k] = widened[$k] + 1
        if widened[$k] gt 2
          let index = $k + 1
          echo "lockstep: comparator $&index has no trip point within 250 mV of its centre"
          quit 1
        end
        let lo[$k] = hi[$k]
        let lo_tried[$k] = 1
        let hi[$k] = centre[$k] + widths[widened[$k]]
        let count[$k] = 0
        let step_limit[$k] = $steps + 2 * widened[$k]
      else
        let hi_tried[$k] = 1
      end
    end
    if current le 2
      let stage[$k] = 0
      if count[$k] ge step_limit[$k]
        let stage[$k] = 3
        if hi_tried[$k] eq 0
          let stage[$k] = 2
        end
        if lo_tried[$k] eq 0
          let stage[$k] = 1
        end
      end
      if current eq 1 and lo_tried[$k] eq 0
        let stage[$k] = 1
      end
      if current eq 2 and hi_tried[$k] eq 0
        let stage[$k] = 2
      end
    end
  end

  let finished = 1
  foreach k 0 1 2 3 4 5 6
    if stage[$k] lt 3
      let finished = 0
    end
  end
  if trials gt 40
    echo "lockstep: no result after 40 trials"
    quit 1
  end
end

setplot const
let trip = (lo + hi) / 2
foreach k 0 1 2 3 4 5 6
  if follow[$k] ge 0
    let trip[$k] = 0
  end
end
.endc
