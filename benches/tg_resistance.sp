* tg_resistance: on-resistance of transmission gates over 0.75 to 1.05 V
* ==============================================================================
* tg_resistance.sp    plain, own-well and sized gates, 1 mV across
* ==============================================================================

vdd  vdd 0 {vdd}
vsig a   0 0.9

* ------------------------------------------------------------------------------
* Gates under test, 1 mV across each
* ------------------------------------------------------------------------------
* plain        5/0.15 pair, pfet n-well at VDD, nfet body at ground
* own_well     5/0.15 pair, pfet n-well tied to the driven side
* input        40/0.15 pfet in its own well with a 10/0.15 nfet
* reference    60/0.15 pfet in its own well with a 15/0.15 nfet

vplain a plain 1m
vown   a own   1m
vin    a in    1m
vref   a ref   1m

xplainn plain vdd a 0   sky130_fd_pr__nfet_01v8 L=0.15 W=5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xplainp plain 0   a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xownn   own   vdd a 0   sky130_fd_pr__nfet_01v8 L=0.15 W=5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xownp   own   0   a a   sky130_fd_pr__pfet_01v8 L=0.15 W=5  ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn    in    vdd a 0   sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xinp    in    0   a a   sky130_fd_pr__pfet_01v8 L=0.15 W=40 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrefn   ref   vdd a 0   sky130_fd_pr__nfet_01v8 L=0.15 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrefp   ref   0   a a   sky130_fd_pr__pfet_01v8 L=0.15 W=60 ad=17.4 as=17.4 pd=120.58 ps=120.58

.control
set num_threads=1
dc vsig 0.75 1.05 0.01
let r_plain_kohm     = vecmax(abs(1m / i(vplain))) / 1k
let r_own_well_kohm  = vecmax(abs(1m / i(vown))) / 1k
let r_input_kohm     = vecmax(abs(1m / i(vin))) / 1k
print r_plain_kohm r_own_well_kohm r_input_kohm

* reference gates over the ladder's range
dc vsig 0.8 1.0 0.01
let r_reference_kohm = vecmax(abs(1m / i(vref))) / 1k
print r_reference_kohm
.endc

.end
