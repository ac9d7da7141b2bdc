* ==============================================================================
* ramp_input.spice    200-conversion ramp and its capture
* ==============================================================================
* Conversion n samples at CLK falling edge n + 3, after three cycles of warm-up,
* and is read at the next falling edge. The ramp passes -200 mV half a period
* before the first sample, so the samples fall on a 2 mV grid at code centres.
* Transitions are taken at the sources (vinp_s, vinn_s), as the trip searches
* give them, and the pins show the loading of the switched input.

.param warmup = 3
.param count  = 200
.param first  = {(warmup + 0.5) * period}
.param rstart = {first - period / 2}
.param rstop  = {first + (count - 0.5) * period}
.param tend   = {first + (count + 2) * period}

vinp vinp_s 0 pwl(0 0.8 {rstart} 0.8 {rstop} 1.0 {tend} 1.0)
vinn vinn_s 0 pwl(0 1.0 {rstart} 1.0 {rstop} 0.8 {tend} 0.8)

.include $ROOT/benches/include/fixture.spice

.control
set num_threads=1
save v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(vdd) i(vdd) v(refp_s) i(vrefp) v(refn_s) i(vrefn) v(vbsup) i(vbsup)
tran 50p $&stop_time
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(clk) v(vinp_s) v(vinn_s) v(vinp) v(vinn) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(vdd) i(vdd) v(refp_s) i(vrefp) v(refn_s) i(vrefn) v(vbsup) i(vbsup)
.endc
