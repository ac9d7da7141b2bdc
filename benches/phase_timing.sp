* phase_timing: non-overlap intervals of the phase generator
* ==============================================================================
* phase_timing.sp    phase generator timing at one corner
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* The phase generator has its own supply so that its power can be read alone.
* The clock cell and the comparators run from vddl.

vdd    vdd      0 {vdd}
vddl   vddl     0 {vdd}
vlatch latch_en 0 {vdd}

* steady input of +10 mV against equal taps, and the bias
vinp   vinp_s   0 0.905
vinn   vinn_s   0 0.895
rinp   vinp_s   vinp 1k
rinn   vinn_s   vinn 1k
vref   ref_s    0 0.9
rref   ref_s    ref  10
ibias  vddl     ibias 20u
robias vddl     ibias 10meg
xbias  ibias vbn vaz vddl 0 bias

* The kit inverter turns this around, so CLK is high in the first half of each
* period. CLK starts high, which opens the enable latch from the first step.
vclk   clk_src  0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk   clk_src 0 0 vddl vddl clk sky130_fd_sc_hd__inv_4

* ------------------------------------------------------------------------------
* Phase generator and seven comparators
* ------------------------------------------------------------------------------
* The comparators are the drawn ones, extracted, so the lines carry their
* trunks, straps and shields.

xpg    clk latch_en p1e p1eb p1 p1b p2 p2b pl vdd 0 phase_gen
xcomp1 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t1 tb1 vddl 0 comparator
xcomp2 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t2 tb2 vddl 0 comparator
xcomp3 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t3 tb3 vddl 0 comparator
xcomp4 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t4 tb4 vddl 0 comparator
xcomp5 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t5 tb5 vddl 0 comparator
xcomp6 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t6 tb6 vddl 0 comparator
xcomp7 vinp vinn ref ref vaz vbn p1e p1eb p1 p1b p2 p2b pl t7 tb7 vddl 0 comparator

* top-level phase lines across the comparator row, as in netlist/wolvane.spice
cwp1e  p1e  0 25f
cwp1eb p1eb 0 25f
cwp1   p1   0 25f
cwp1b  p1b  0 25f
cwp2   p2   0 25f
cwp2b  p2b  0 25f
cwpl   pl   0 25f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The fourth period (30 to 40 ns) is measured. Each crossing is searched after
* the one before it, so no figure can mix two cycles, and a missing crossing
* leaves its figures unset. The run starts from uic because the operating point
* with seven loads converges only after gmin stepping.

.control
set num_threads=1
save v(vdd) v(clk) v(p1e) v(p1eb) v(p1) v(p1b) v(p2) v(p2b) v(pl) i(vdd)
tran 5p 42n uic
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(clk) v(p1e) v(p1) v(p2) v(pl)

let vh  = 0.5*mean(v(vdd))
let vlo = 0.1*mean(v(vdd))
let vhi = 0.9*mean(v(vdd))

* one cycle of crossings
meas tran t_clk_rise when v(clk)=$&vh  rise=1 td=29n
meas tran t_p2_fall  when v(p2)=$&vh   fall=1 td=$&t_clk_rise
meas tran t_p1e_rise when v(p1e)=$&vh  rise=1 td=$&t_p2_fall
meas tran t_p1_rise  when v(p1)=$&vh   rise=1 td=$&t_p2_fall
meas tran t_p2b_rise when v(p2b)=$&vh  rise=1 td=$&t_clk_rise
meas tran t_p1b_fall when v(p1b)=$&vh  fall=1 td=$&t_p2b_rise
meas tran t_p1e_fall when v(p1e)=$&vh  fall=1 td=$&t_p1e_rise
meas tran t_p1_fall  when v(p1)=$&vh   fall=1 td=$&t_p1_rise
meas tran t_p2_rise  when v(p2)=$&vh   rise=1 td=$&t_p1_fall
meas tran t_pl_rise  when v(pl)=$&vh   rise=1 td=$&t_p2_rise
meas tran t_pl_fall  when v(pl)=$&vh   fall=1 td=$&t_pl_rise
meas tran t_p2_end   when v(p2)=$&vh   fall=1 td=$&t_p2_rise

* figures
let p1_high_ns    = (t_p1_fall - t_p1_rise)*1e9
let p1e_lead_ns   = (t_p1_fall - t_p1e_fall)*1e9
let gap_p1_p2_ns  = (t_p2_rise - t_p1_fall)*1e9
let gap_p2_p1e_ns = (t_p1e_rise - t_p2_fall)*1e9
let amplify_ns    = (t_pl_rise - t_p2_rise)*1e9
let pl_high_ns    = (t_pl_fall - t_pl_rise)*1e9
let pl_end_ns     = (t_p2_end - t_pl_fall)*1e9
print p1_high_ns p1e_lead_ns gap_p1_p2_ns gap_p2_p1e_ns amplify_ns pl_high_ns pl_end_ns

* P1 is driven to lead P1B at the start of track, so the input gates' own
* non-overlap with P2 is printed as well
let gap_p2_p1_ns   = (t_p1_rise - t_p2_fall)*1e9
let gap_p2b_p1b_ns = (t_p1b_fall - t_p2b_rise)*1e9
let p1_lead_ns     = (t_p1b_fall - t_p1_rise)*1e9
print gap_p2_p1_ns gap_p2b_p1b_ns p1_lead_ns

* the input pfets' own non-overlap with the reference pfets at the end of track
meas tran t_p1b_rise when v(p1b)=$&vh  rise=1 td=$&t_p1e_fall
meas tran t_p2b_fall when v(p2b)=$&vh  fall=1 td=$&t_p1b_rise
let gap_p1b_p2b_ns = (t_p2b_fall - t_p1b_rise)*1e9
print gap_p1b_p2b_ns

* average supply power over the same period
meas tran i_avg avg i(vdd) from=30n to=40n
let power_mw = -i_avg*mean(v(vdd))*1e3
print power_mw

* 10-90% edges at the loads, each line and the slowest
let edge_ns = 0
foreach line p1e p1eb p1 p1b p2 p2b pl
  meas tran t_up   trig v($line) val=$&vlo rise=1 td=29n targ v($line) val=$&vhi rise=1 td=29n
  meas tran t_down trig v($line) val=$&vhi fall=1 td=29n targ v($line) val=$&vlo fall=1 td=29n
  let rise_$line = t_up*1e9
  let fall_$line = t_down*1e9
  print rise_$line fall_$line
  if t_up*1e9 gt edge_ns
    let edge_ns = t_up*1e9
  end
  if t_down*1e9 gt edge_ns
    let edge_ns = t_down*1e9
  end
  unlet t_up t_down
end
print edge_ns
.endc

.end
