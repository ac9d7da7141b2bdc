* comparator: one comparator on its phase generator and bias, 2 mV either way
* ==============================================================================
* comparator.sp    lone comparator deciding 2 mV either way
* ==============================================================================
* Conversion k (sampled at (k + 0.5) x 10 ns) sees +2 mV when k is even and
* -2 mV when odd, about 0.9 V through 1 kOhm, against both references at 0.9 V
* through 10 Ohm. The input steps in the amplify phase before, as in the trip
* searches. OUT is read at the next falling CLK edge.

.include $ROOT/build/netlist/phase_gen.spice
.include $ROOT/build/netlist/bias.spice

.param period = 10n
.param step   = 2m
.param vcm    = 0.9

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vdig   vdig   0 {vdd}
vbsup  vbsup  0 {vdd}
vref   ref_s  0 {vcm}
rrp    ref_s  vrp 10
rrn    ref_s  vrn 10
ibias  vbsup  ibias 20u
robias vbsup  ibias 10meg

* ------------------------------------------------------------------------------
* Clock, latch enable and input
* ------------------------------------------------------------------------------

vclk   clk_s  0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
xclk   clk_s  0 0 vdig vdig clk sky130_fd_sc_hd__inv_4
vlen   len_s  0 {vdd}
xlen   len_s  0 0 vdig vdig latch_en sky130_fd_sc_hd__buf_2

vinp   vinp_s 0 pulse({vcm + step / 2} {vcm - step / 2} {0.8 * period} 100p 100p
+                     {period - 100p} {2 * period})
vinn   vinn_s 0 pulse({vcm - step / 2} {vcm + step / 2} {0.8 * period} 100p 100p
+                     {period - 100p} {2 * period})
rinp   vinp_s vinp 1k
rinn   vinn_s vinn 1k

* ------------------------------------------------------------------------------
* Comparator, outputs loaded by encoder input gates
* ------------------------------------------------------------------------------

xbias  ibias vbn vaz vdd 0 bias
xphase clk latch_en p1e p1eb p1 p1b p2 p2b pl vdd 0 phase_gen
xcomp  vinp vinn vrp vrn vaz vbn p1e p1eb p1 p1b p2 p2b pl out outb vdd 0 comparator
xlo    out  0 0 vdig vdig out_l  sky130_fd_sc_hd__inv_1
xlob   outb 0 0 vdig vdig outb_l sky130_fd_sc_hd__inv_1

* the SR stage is bistable at the operating point
.nodeset v(out)=0

.control
set num_threads=1
save v(out) v(pl) v(vdd)
tran 20p 85n
let half = v(vdd)[0] / 2

* decisions, read at the next falling CLK edge
set wrong = 0
foreach k 0 1 2 3 4 5 6 7
  let at = ($k + 1.5) * 10n
  meas tran level find v(out) at=$&at
  let high = level gt half
  let expected = ($k - 2 * floor($k / 2)) eq 0
  if high ne expected
    let more = $wrong + 1
    set wrong = "$&more"
  end
end
let errors = $wrong
print errors

* OUT toggles in every conversion, so its k-th crossing follows the k-th PL rise
if $wrong eq 0
  let slowest = 0
  foreach k 1 2 3 4 5 6 7 8
    meas tran pl_rise when v(pl)=$&half rise=$k
    meas tran out_cross when v(out)=$&half cross=$k
    let delay = out_cross - pl_rise
    if delay gt slowest
      let slowest = delay
    end
  end
  let decision_ns = slowest * 1e9
  print decision_ns
end
.endc

.end
