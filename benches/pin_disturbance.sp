* pin_disturbance: switching disturbance at the input pins, whole converter
* ==============================================================================
* pin_disturbance.sp    pin excursions and sampling residue, steady input
* ==============================================================================
* The sources sit at 0.9 V common mode, first at 0 mV and then at +200 mV
* differential, the top of the range. Every figure is pin minus source over
* cycles 3 and 4 (20 to 40 ns). The residue is taken when P1E falls, which
* fixes the sampled charge, and again when P1 falls, by which time the
* turn-off kick has begun. junction_forward_mv is the largest forward bias of
* an input pfet's drain (XP, XN) against its pin-tied n-well, on comparators
* 1, 4 and 7, which hold the outer and middle taps.

.param period = 10n
.param vdiff  = 0
.param vcm    = 0.9

vinp vinp_s 0 {vcm + vdiff / 2}
vinn vinn_s 0 {vcm - vdiff / 2}

.include $ROOT/benches/include/fixture.spice

.control
set num_threads=1
save v(vinp) v(vinn) v(vinp_s) v(vinn_s) v(vdd) v(xadc.p1) v(xadc.p1e)
+ v(xadc.xcomp1.xsampler.xp) v(xadc.xcomp4.xsampler.xp) v(xadc.xcomp7.xsampler.xp)
+ v(xadc.xcomp1.xsampler.xn) v(xadc.xcomp4.xsampler.xn) v(xadc.xcomp7.xsampler.xn)

set dip        = 0
set rise       = 0
set cm_peak    = 0
set diff_peak  = 0
set res_cm     = 0
set res_diff   = 0
set res_cm_p1  = 0
set res_diff_p1 = 0
set junction   = -1

foreach input 0 0.2
  alterparam vdiff = $input
  reset
  tran 20p 40n

* pin minus source
  let pos  = v(vinp) - v(vinp_s)
  let neg  = v(vinn) - v(vinn_s)
  let cm   = (pos + neg) / 2
  let diff = pos - neg
  meas tran pos_low  min pos  from=20n to=40n
  meas tran neg_low  min neg  from=20n to=40n
  meas tran pos_high max pos  from=20n to=40n
  meas tran neg_high max neg  from=20n to=40n
  meas tran cm_low   min cm   from=20n to=40n
  meas tran cm_high  max cm   from=20n to=40n
  meas tran diff_low  min diff from=20n to=40n
  meas tran diff_high max diff from=20n to=40n
  let worst = max(-pos_low, -neg_low)
  if worst gt $dip
    set dip = "$&worst"
  end
  let worst = max(pos_high, neg_high)
  if worst gt $rise
    set rise = "$&worst"
  end
  let worst = max(abs(cm_low), abs(cm_high))
  if worst gt $cm_peak
    set cm_peak = "$&worst"
  end
  let worst = max(abs(diff_low), abs(diff_high))
  if worst gt $diff_peak
    set diff_peak = "$&worst"
  end

* residue when P1E falls (bottom-plate sampling) and when P1 falls
  let half = v(vdd)[0] / 2
  foreach cycle 1 2
    meas tran t_p1e when v(xadc.p1e)=$&half fall=$cycle td=20n
    meas tran t_p1  when v(xadc.p1)=$&half  fall=$cycle td=20n
    meas tran cm_p1e   find cm   at=t_p1e
    meas tran diff_p1e find diff at=t_p1e
    meas tran cm_p1    find cm   at=t_p1
    meas tran diff_p1  find diff at=t_p1
    if abs(cm_p1e) gt $res_cm
      let worst = abs(cm_p1e)
      set res_cm = "$&worst"
    end
    if abs(diff_p1e) gt $res_diff
      let worst = abs(diff_p1e)
      set res_diff = "$&worst"
    end
    if abs(cm_p1) gt $res_cm_p1
      let worst = abs(cm_p1)
      set res_cm_p1 = "$&worst"
    end
    if abs(diff_p1) gt $res_diff_p1
      let worst = abs(diff_p1)
      set res_diff_p1 = "$&worst"
    end
    unlet t_p1e t_p1 cm_p1e diff_p1e cm_p1 diff_p1
  end

* drain junctions of the input pfets, outer and middle comparators
  foreach plate xcomp1.xsampler.xp xcomp4.xsampler.xp xcomp7.xsampler.xp
    let bias = v(xadc.$plate) - v(vinp)
    meas tran forward max bias from=20n to=40n
    if forward gt $junction
      let worst = forward
      set junction = "$&worst"
    end
    unlet forward
  end
  foreach plate xcomp1.xsampler.xn xcomp4.xsampler.xn xcomp7.xsampler.xn
    let bias = v(xadc.$plate) - v(vinn)
    meas tran forward max bias from=20n to=40n
    if forward gt $junction
      let worst = forward
      set junction = "$&worst"
    end
    unlet forward
  end
  destroy all
end

let pin_dip_mv          = $dip * 1000
let pin_rise_mv         = $rise * 1000
let cm_excursion_mv     = $cm_peak * 1000
let diff_excursion_mv   = $diff_peak * 1000
let residue_cm_mv       = $res_cm * 1000
let residue_diff_mv     = $res_diff * 1000
let residue_cm_p1_mv    = $res_cm_p1 * 1000
let residue_diff_p1_mv  = $res_diff_p1 * 1000
let junction_forward_mv = $junction * 1000
print pin_dip_mv pin_rise_mv cm_excursion_mv diff_excursion_mv
print residue_cm_mv residue_diff_mv residue_cm_p1_mv residue_diff_p1_mv
print junction_forward_mv
.endc

.end
