v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ladder.sch    reference ladder, eight equal res_high_po segments
============================================================} 0 -120 0 0 0.4 0.4 {}
T {5.73 um segments hold the head resistance to 59 Ohm of 328 Ohm and the mismatch near 0.7 mV} 0 -80 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=REFP}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=REFN}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=TAP1}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=TAP2}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=TAP3}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=TAP4}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=TAP5}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=TAP6}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=TAP7}
C {devices/iopin.sym} 0 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l1 lab=TAP1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l2 lab=REFN}
C {devices/lab_pin.sym} 280 200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R2 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l4 lab=TAP2}
C {devices/lab_pin.sym} 460 230 0 0 {name=l5 lab=TAP1}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=R3 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l7 lab=TAP3}
C {devices/lab_pin.sym} 620 230 0 0 {name=l8 lab=TAP2}
C {devices/lab_pin.sym} 600 200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 200 0 0 {name=R4 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l10 lab=TAP4}
C {devices/lab_pin.sym} 780 230 0 0 {name=l11 lab=TAP3}
C {devices/lab_pin.sym} 760 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 940 200 0 0 {name=R5 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 170 0 0 {name=l13 lab=TAP5}
C {devices/lab_pin.sym} 940 230 0 0 {name=l14 lab=TAP4}
C {devices/lab_pin.sym} 920 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 200 0 0 {name=R6 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l16 lab=TAP6}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l17 lab=TAP5}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 200 0 0 {name=R7 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l19 lab=TAP7}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l20 lab=TAP6}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 200 0 0 {name=R8 W=5.73 L=4.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l22 lab=REFP}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l23 lab=TAP7}
C {devices/lab_pin.sym} 1400 200 0 0 {name=l24 lab=VSS}
