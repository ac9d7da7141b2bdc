* noise: input-referred comparator noise, an estimate from .noise
* ==============================================================================
* noise.sp    sampled and preamplifier noise from two .noise runs
* ==============================================================================
* ngspice has no periodic noise analysis, so the figure is an estimate built
* from two static operating points of one comparator.
*   sampled  CLK held high (track), noise of the differential voltage across
*            the two input capacitors over 1 kHz to 100 GHz
*   preamp   a lone preamp whose phases come from a second generator with CLK
*            held low (amplify), output noise over 1 kHz to 100 GHz divided by
*            its gain at 1 MHz. Its outputs float, which lightens its load and
*            widens its noise bandwidth, so this part reads high.
* The sum is referred to the input through the divider bound of 0.75, and the
* second preamplifier adds its own noise divided by the first one's gain.

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vdig   vdig   0 {vdd}
vbsup  vbsup  0 {vdd}
vrefp  refp_s 0 1.0
vrefn  refn_s 0 0.8
rrefp  refp_s refp 10
rrefn  refn_s refn 10
ibias  vbsup  ibias 20u
robias vbsup  ibias 10meg
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xbias  ibias vbn vaz vdd 0 bias

* ------------------------------------------------------------------------------
* Comparator 4 in track
* ------------------------------------------------------------------------------

vinp   vinp_s 0 dc 0.9 ac 1
vinn   vinn_s 0 dc 0.9
rinp   vinp_s vinp 1k
rinn   vinn_s vinn 1k
vclk   clk_s  0 0
xclk   clk_s  0 0 vdig vdig clk sky130_fd_sc_hd__inv_4
xphase clk vdig p1e p1eb p1 p1b p2 p2b pl vdd 0 phase_gen
xcomp  vinp vinn tap4 tap4 vaz vbn p1e p1eb p1 p1b p2 p2b pl out outb vdd 0 comparator
xload  out 0 0 vdig vdig outl sky130_fd_sc_hd__inv_1
.nodeset v(out)=0

* sampled differential voltage (GN - XP) - (GP - XN), probed without loading
esample_p sample_a 0        xcomp.gn        xcomp.xsampler.xp 1
esample_n sample_d sample_a xcomp.xsampler.xn xcomp.gp        1

* ------------------------------------------------------------------------------
* Lone preamplifier in amplify
* ------------------------------------------------------------------------------

ibias2  vbsup ibias2 20u
xbias2  ibias2 vbn2 vaz2 vdd 0 bias
vclk2   clk2_s 0 {vdd}
xclk2   clk2_s 0 0 vdig vdig clk2 sky130_fd_sc_hd__inv_4
xphase2 clk2 vdig p1e2 p1eb2 p12 p1b2 p22 p2b2 pl2 vdd 0 phase_gen
vnin    vaz2 pin 0 ac 1
xpa     pin vaz2 vbn2 vaz2 p12 p1b2 pop pon vdd 0 preamp

.control
set num_threads=1

* sampled part
noise v(sample_d) vinp dec 10 1k 100g
set sampled = "$&onoise_total"
destroy all

* first-stage gain
ac dec 10 1meg 1meg
let gain = mag(v(xpa.dp, xpa.dn))
set stage_gain = "$&gain"
destroy all

* preamplifier part, output noise over the gain at 1 MHz
noise v(xpa.dp, xpa.dn) vnin dec 10 1k 100g
let referred = onoise_total / $stage_gain
set preamp = "$&referred"
destroy all

let sampled_uv = $sampled * 1e6
let preamp_uv = $preamp * 1e6
let stage_gain = $stage_gain
let noise_mv = sqrt($sampled^2 + $preamp^2 * (1 + 1 / $stage_gain^2)) / 0.75 * 1000
print sampled_uv preamp_uv stage_gain noise_mv
.endc

.end
