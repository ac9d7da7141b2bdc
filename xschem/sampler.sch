v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sampler.sch    input and reference switches, input capacitors, auto-zero
============================================================} 0 -240 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VRP}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VRN}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=VAZ}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=P1E}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=P1EB}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=P1B}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=P2}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=P2B}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=GP}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=GN}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=VDD}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=VSS}

T {input gates} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Minpn L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l1 lab=VINP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l2 lab=P1}
C {devices/lab_pin.sym} 520 30 0 1 {name=l3 lab=XP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l4 lab=VSS}
T {10/0.15 nfet beside the 40/0.15 pfet.
The gate stays under 6 kOhm over 0.75 to 1.05 V
(5.4 kOhm worst at 0.85 V, ss, 1.62 V, -20 C),
so the 100 fF input capacitor tracks within P1.} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Minpp L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l5 lab=VINP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l6 lab=P1B}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l7 lab=XP}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l8 lab=VINP}
T {40/0.15 pfet in its own n-well, tied to VINP.
Together with Minpn it keeps the gate under
6 kOhm over the 0.75 to 1.05 V input range.} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Minnn L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l9 lab=VINN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l10 lab=P1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l11 lab=XN}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l12 lab=VSS}
T {10/0.15 nfet, as Minpn.} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Minnp L=0.15 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l13 lab=VINN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 lab=P1B}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l15 lab=XN}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l16 lab=VINN}
T {40/0.15 pfet, own n-well tied to VINN, as Minpp.} 1900 60 0 0 0.2 0.2 {}

T {reference gates} 400 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=Mrfpn L=0.15 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l17 lab=VRP}
C {devices/lab_pin.sym} 480 400 0 0 {name=l18 lab=P2}
C {devices/lab_pin.sym} 520 430 0 1 {name=l19 lab=XP}
C {devices/lab_pin.sym} 520 400 0 1 {name=l20 lab=VSS}
T {15/0.15 nfet beside the 60/0.15 pfet.
The outer taps must settle on the plate before PL
at ss_cold, where 20/5 left a time constant near 1 ns.
3.6 kOhm worst over 0.8 to 1.0 V at ss_cold.} 400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mrfpp L=0.15 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l21 lab=VRP}
C {devices/lab_pin.sym} 980 400 0 0 {name=l22 lab=P2B}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l23 lab=XP}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l24 lab=VRP}
T {60/0.15 pfet in its own n-well, tied to VRP.
Sized with Mrfpn for a plate time constant
near 0.3 ns at the outer taps at ss_cold.} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=Mrfnn L=0.15 W=15 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l25 lab=VRN}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l26 lab=P2}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l27 lab=XN}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l28 lab=VSS}
T {15/0.15 nfet, as Mrfpn.} 1400 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mrfnp L=0.15 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l29 lab=VRN}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l30 lab=P2B}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l31 lab=XN}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l32 lab=VRN}
T {60/0.15 pfet, own n-well tied to VRN, as Mrfpp.} 1900 460 0 0 0.2 0.2 {}

T {input capacitors} 400 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=Cp W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 1 {name=l33 lab=GN}
C {devices/lab_pin.sym} 500 830 0 1 {name=l34 lab=XP}
T {4x4 um MIM, about 34 fF. Seven of these recharge
through one 1 kOhm source by the step between two
samples, so the size is set by what is left after a
200 mV step (a 2.4 mV trip shift at ss_cold). The divider onto
the 6/0.15 gate is 0.79 and kT/C is 0.35 mV.
The bottom plate (c1, metal3) has the larger
parasitic and is placed on the driven side.} 400 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=Cn W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l35 lab=GP}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l36 lab=XN}
T {4x4 um MIM, as Cp, bottom plate on XN.} 900 860 0 0 0.2 0.2 {}

T {auto-zero gates} 400 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=Mazpn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l37 lab=VAZ}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l38 lab=P1E}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l39 lab=GP}
C {devices/lab_pin.sym} 520 1200 0 1 {name=l40 lab=VSS}
T {1/0.15 nfet beside the 8/0.15 pfet. The pair
is in series with the input path while tracking,
about 0.7 kOhm at ss_cold.} 400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=Mazpp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l41 lab=VAZ}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l42 lab=P1EB}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l43 lab=GP}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l44 lab=VDD}
T {8/0.15 pfet, body at VDD.
It conducts at VAZ of 1.25 to 1.7 V.} 900 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=Maznn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l45 lab=VAZ}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l46 lab=P1E}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l47 lab=GN}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l48 lab=VSS}
T {1/0.15 nfet, as Mazpn.} 1400 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Maznp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l49 lab=VAZ}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l50 lab=P1EB}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l51 lab=GN}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l52 lab=VDD}
T {8/0.15 pfet, body at VDD, as Mazpp.} 1900 1260 0 0 0.2 0.2 {}
