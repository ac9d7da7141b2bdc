* res_high_po_noise: thermal noise of one kit poly resistor against 4kTR
* ==============================================================================
* res_high_po_noise.sp    .noise of one res_high_po against 4kTR
* ==============================================================================

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.temp 27

* preamplifier load, driven by a small current
xload  top 0 0 sky130_fd_pr__res_high_po w=0.69 l=14
itest  0 top dc 1u ac 1

.control
set num_threads=1
op
let resistance = v(top) / 1u
set ohms = "$&resistance"
destroy all

* well below the parasitic capacitance's pole
noise v(top) itest lin 2 1k 10k
setplot noise1
let density = onoise_spectrum[0]
let expected = sqrt(4 * 1.380649e-23 * (27 + 273.15) * $ohms)
let resistance = $ohms
let ratio = density / expected
print resistance density expected ratio
.endc

.end
