* ==============================================================================
* comparator.spice    auto-zeroed preamplifier-plus-latch comparator
* ==============================================================================
* Hand-written above the xschem leaves sampler, preamp and latch. OUT is high
* when VINP - VINN exceeds VRP - VRN.

.subckt comparator VINP VINN VRP VRN VAZ VBN P1E P1EB P1 P1B P2 P2B PL OUT OUTB VDD VSS

* sampling and stage-1 auto-zero
xsampler VINP VINN VRP VRN VAZ P1E P1EB P1 P1B P2 P2B GP GN VDD VSS sampler

* two preamplifiers, offsets stored on their coupling capacitors
xpreamp1 GP  GN  VBN VAZ P1 P1B A1P A1N VDD VSS preamp
xpreamp2 A1P A1N VBN VAZ P1 P1B A2P A2N VDD VSS preamp

* dynamic latch and SR stage
xlatch   A2P A2N PL OUT OUTB VDD VSS latch

.ends comparator
