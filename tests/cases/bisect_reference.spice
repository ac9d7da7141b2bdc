* ==============================================================================
* bisect_reference.spice    previous trip-point search, for comparison
* ==============================================================================
* Set before including: thr (ideal threshold), window (half-width), wide (the
* half-width tried when the window does not bracket), steps, node (the output
* read), first_mode (0: conversion 0 sees the test input too, 1: it sees
* first_value). Leaves the trip point in the variable trip. Volts throughout.
*
* Both ends of the window are tried first. Where they agree the window is
* widened once, with two more steps, and a sample still not bracketed fails
* rather than reporting the edge of its window.

.control
set stage    = 0
set widened  = 0
set count    = 0
set finished = 0
set lo       = 0
set hi       = 0
set lo_end   = 0
dowhile $finished = 0

* trial input
  if $stage = 0
    let vt = $thr - $window
  end
  if $stage = 1
    let vt = $thr + $window
  end
  if $stage = 2
    let vt = ($lo + $hi) / 2
  end
  let vf = vt
  if $first_mode = 1
    let vf = $first_value
  end

* one trial, conversion 1 read just before 20 ns
  alterparam vfirst = $&vf
  alterparam vtest = $&vt
  reset
  tran 50p 19.9n
  let output = $node
  let level = output[length(output) - 1]
  let half = v(vdd)[0] / 2
  set high = 0
  if level gt half
    set high = 1
  end
  set tried = "$&vt"
  destroy all

* next state
  set current = $stage
  if $current = 0
    set lo_end = $high
    set stage = 1
  end
  if $current = 1
    set stage = 3
    if $lo_end = 0
      if $high = 1
        let edge = $thr - $window
        set lo = "$&edge"
        let edge = $thr + $window
        set hi = "$&edge"
        set stage = 2
      end
    end
  end
  if $stage = 3
    if $widened = 1
      echo "bisect: no trip point within $window V of $thr V, sample failed"
      quit 1
    end
    set widened = 1
    set window = $wide
    let more = $steps + 2
    set steps = "$&more"
    set stage = 0
  end
  if $current = 2
    if $high = 1
      set hi = $tried
    else
      set lo = $tried
    end
    let next = $count + 1
    set count = "$&next"
    if $count ge $steps
      set finished = 1
    end
  end
end
let trip_value = ($lo + $hi) / 2
set trip = "$&trip_value"
.endc
