v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vtune}
T {LOOP FILTER} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=R1 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l4 lab=vctrl}
C {lab_pin.sym} 0 350 0 0 {name=l5 lab=zero}
C {lab_pin.sym} -20 320 0 0 {name=l6 lab=vss}
T {12 k, sets the zero with C1} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 320 0 0 {name=C1 model=cap_mim_m3_1 W=38.5 L=38.5 MF=20 spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 260 350 0 0 {name=l8 lab=vss}
T {60 pF as 20 units of 3 pF} 220 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=C2 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 520 350 0 0 {name=l10 lab=vss}
T {2.2 pF} 480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 320 0 0 {name=R3 W=1.41 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 290 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 780 350 0 0 {name=l12 lab=vtune}
C {lab_pin.sym} 760 320 0 0 {name=l13 lab=vss}
T {4 k, third pole near 26 MHz with C3} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=C3 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l14 lab=vtune}
C {lab_pin.sym} 1040 350 0 0 {name=l15 lab=vss}
T {1 pF, AC ground for the varactors' common node} 1000 370 0 0 0.2 0.2 {}
T {C3 in the loop is this MIM plus the varactor gates (0.55 pF at tt), 1.55 pF in all.
The varactors pump a 2f ripple into vtune, which R3 alone does not hold down.} 1000 400 0 0 0.2 0.2 {}
