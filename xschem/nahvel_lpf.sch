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
T {R1 is this unit beside R1B and R1C in series: 8 k, the crossover with the pump and the zero with C1} -40 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 320 0 0 {name=C1 model=cap_mim_m3_1 W=38.5 L=38.5 MF=30 spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 260 350 0 0 {name=l8 lab=vss}
T {90 pF as 30 units of 3 pF, zero near 0.22 MHz} 220 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=C2 model=cap_mim_m3_1 W=40.5 L=40.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} 520 350 0 0 {name=l10 lab=vss}
T {3.3 pF, pole near 6 MHz with R1} 480 370 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} -260 320 0 0 {name=R1B W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -260 290 0 0 {name=l16 lab=vctrl}
C {lab_pin.sym} -260 350 0 0 {name=l17 lab=r1_mid}
C {lab_pin.sym} -280 320 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -520 320 0 0 {name=R1C W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -520 290 0 0 {name=l19 lab=r1_mid}
C {lab_pin.sym} -520 350 0 0 {name=l20 lab=zero}
C {lab_pin.sym} -540 320 0 0 {name=l21 lab=vss}
T {R1B, R1C: units of icp_ref's resistor (W 1.41, L 51), so Icp R1 tracks} -560 400 0 0 0.2 0.2 {}
