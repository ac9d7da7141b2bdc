* ==============================================================================
* wolvane.spice    3-bit differential flash converter, top level
* ==============================================================================
* Hand-written above the leaf cells. Comparator k takes tap k against tap 8-k,
* so its threshold is (k-4) x 50 mV at a 0.9 V reference common mode.

.subckt wolvane VINP VINN REFP REFN IBIAS CLK LATCH_EN T1 T2 T3 T4 T5 T6 T7 VDD VSS

* reference ladder
xladder REFP REFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ladder

* bias and clock phases
xbias   IBIAS VBN VAZ VDD VSS bias
xphase  CLK LATCH_EN P1E P1EB P1 P1B P2 P2B PL VDD VSS phase_gen

* comparators
xcomp1 VINP VINN TAP1 TAP7 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T1 TB1 VDD VSS comparator
xcomp2 VINP VINN TAP2 TAP6 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T2 TB2 VDD VSS comparator
xcomp3 VINP VINN TAP3 TAP5 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T3 TB3 VDD VSS comparator
xcomp4 VINP VINN TAP4 TAP4 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T4 TB4 VDD VSS comparator
xcomp5 VINP VINN TAP5 TAP3 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T5 TB5 VDD VSS comparator
xcomp6 VINP VINN TAP6 TAP2 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T6 TB6 VDD VSS comparator
xcomp7 VINP VINN TAP7 TAP1 VAZ VBN P1E P1EB P1 P1B P2 P2B PL T7 TB7 VDD VSS comparator

* estimated wire loads
* The input pair and the taps run the height of the comparator column.
cwinp  VINP VSS 30f
cwinn  VINN VSS 30f
cwtap1 TAP1 VSS 10f
cwtap2 TAP2 VSS 10f
cwtap3 TAP3 VSS 10f
cwtap4 TAP4 VSS 10f
cwtap5 TAP5 VSS 10f
cwtap6 TAP6 VSS 10f
cwtap7 TAP7 VSS 10f
cwvaz  VAZ  VSS 40f
cwvbn  VBN  VSS 40f

* Each phase line crosses the row of seven comparators, about 220 um.
cwp1e  P1E  VSS 25f
cwp1eb P1EB VSS 25f
cwp1   P1   VSS 25f
cwp1b  P1B  VSS 25f
cwp2   P2   VSS 25f
cwp2b  P2B  VSS 25f
cwpl   PL   VSS 25f

.ends wolvane
