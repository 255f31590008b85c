v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -400 -240 0 0 {name=p5 lab=ib_div}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ib_c2c0}
C {opin.sym} -400 -160 0 0 {name=p7 lab=ib_c2c1}
C {opin.sym} -400 -120 0 0 {name=p8 lab=ib_cp}
C {opin.sym} -400 -80 0 0 {name=p9 lab=icp_ref}
C {opin.sym} -400 -40 0 0 {name=p10 lab=vmid}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {diode, 10 uA, L=2 for matching} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 380 130 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=vdd}
T {copy of M3} 400 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 640 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=vss}
T {unit device, 10 uA} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=M2 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 900 130 0 0 {name=l15 lab=nres}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=vss}
T {4 units, K=4} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 100 0 0 {name=R1 W=0.35 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 70 0 0 {name=l17 lab=nres}
C {lab_pin.sym} 1140 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l19 lab=vss}
T {about 12 k, sets 10 uA} 1180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=M10 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 120 430 0 0 {name=l22 lab=ib_vco}
C {lab_pin.sym} 120 400 0 0 {name=l23 lab=vdd}
T {5 units, 50 uA, long for rout} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M11 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 340 400 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 380 430 0 0 {name=l26 lab=ib_div}
C {lab_pin.sym} 380 400 0 0 {name=l27 lab=vdd}
T {5 units, 50 uA, long for rout} 400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 400 0 0 {name=M12 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 370 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 600 400 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 640 430 0 0 {name=l30 lab=ib_c2c0}
C {lab_pin.sym} 640 400 0 0 {name=l31 lab=vdd}
T {5 units, 50 uA, long for rout} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 400 0 0 {name=M13 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 860 400 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 900 430 0 0 {name=l34 lab=ib_c2c1}
C {lab_pin.sym} 900 400 0 0 {name=l35 lab=vdd}
T {5 units, 50 uA, long for rout} 920 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=M14 L=2 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 1160 430 0 0 {name=l38 lab=ib_cp}
C {lab_pin.sym} 1160 400 0 0 {name=l39 lab=vdd}
T {5 units, 50 uA, long for rout} 1180 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M20 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 80 700 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 120 730 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l43 lab=vss}
T {pulls pbias at start} 140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 700 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 340 700 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 380 730 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l47 lab=vss}
T {drops kick once running} 400 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=M22 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 600 700 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 640 730 0 0 {name=l50 lab=kick}
C {lab_pin.sym} 640 700 0 0 {name=l51 lab=vdd}
T {weak pull-up, L=20} 660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 700 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l52 lab=kick}
C {lab_pin.sym} 860 700 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 900 730 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 900 700 0 0 {name=l55 lab=vss}
T {holds kick low when off} 920 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 700 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1120 700 0 0 {name=l57 lab=en}
C {lab_pin.sym} 1160 730 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 1160 700 0 0 {name=l59 lab=vdd}
T {parks pbias at vdd} 1180 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 1380 700 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 1420 730 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l63 lab=vss}
T {parks nbias at vss} 1440 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1660 700 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1620 700 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1700 700 0 0 {name=l65 lab=enb}
T {enable inverter} 1700 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=M30 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 120 1030 0 0 {name=l68 lab=divtop}
C {lab_pin.sym} 120 1000 0 0 {name=l69 lab=vdd}
T {switch, W=8 for low Ron} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 1000 0 0 {name=R30 W=0.35 L=179.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 970 0 0 {name=l70 lab=divtop}
C {lab_pin.sym} 360 1030 0 0 {name=l71 lab=vmid}
C {lab_pin.sym} 340 1000 0 0 {name=l72 lab=vss}
T {about 200 k, short by M30 Ron} 400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 1000 0 0 {name=R31 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 970 0 0 {name=l73 lab=vmid}
C {lab_pin.sym} 620 1030 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 600 1000 0 0 {name=l75 lab=vss}
T {about 200 k} 660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1000 0 0 {name=R32 W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 970 0 0 {name=l76 lab=vmid}
C {lab_pin.sym} 1140 1030 0 0 {name=l77 lab=vfilt}
C {lab_pin.sym} 1120 1000 0 0 {name=l78 lab=vss}
T {filter, about 200 k} 1180 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=C30 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 0 {name=l79 lab=vfilt}
C {lab_pin.sym} 1400 1030 0 0 {name=l80 lab=vss}
T {filter, 2 pF} 1440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1300 0 0 {name=M40 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 0 {name=l81 lab=ota}
C {lab_pin.sym} 80 1300 0 0 {name=l82 lab=fb}
C {lab_pin.sym} 120 1330 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 120 1300 0 0 {name=l84 lab=vss}
T {input pair, 2.5 uA} 140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=M41 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l85 lab=gp}
C {lab_pin.sym} 340 1300 0 0 {name=l86 lab=vfilt}
C {lab_pin.sym} 380 1330 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 380 1300 0 0 {name=l88 lab=vss}
T {input pair, 2.5 uA} 400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=M42 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 600 1300 0 0 {name=l90 lab=ota}
C {lab_pin.sym} 640 1330 0 0 {name=l91 lab=ota}
C {lab_pin.sym} 640 1300 0 0 {name=l92 lab=vdd}
T {mirror load} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1300 0 0 {name=M43 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 860 1300 0 0 {name=l94 lab=ota}
C {lab_pin.sym} 900 1330 0 0 {name=l95 lab=gp}
C {lab_pin.sym} 900 1300 0 0 {name=l96 lab=vdd}
T {mirror load} 920 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1300 0 0 {name=M44 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1270 0 0 {name=l97 lab=tail}
C {lab_pin.sym} 1120 1300 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 1160 1330 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1160 1300 0 0 {name=l100 lab=vss}
T {tail, 5 uA} 1180 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1300 0 0 {name=M45 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1380 1300 0 0 {name=l102 lab=gp}
C {lab_pin.sym} 1420 1330 0 0 {name=l103 lab=fb}
C {lab_pin.sym} 1420 1300 0 0 {name=l104 lab=vdd}
T {pass device, 8 uA} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1300 0 0 {name=M46 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1640 1300 0 0 {name=l106 lab=gp}
C {lab_pin.sym} 1680 1330 0 0 {name=l107 lab=icp_ref}
C {lab_pin.sym} 1680 1300 0 0 {name=l108 lab=vdd}
T {icp_ref copy of M45} 1700 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 1300 0 0 {name=R40 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 1270 0 0 {name=lr0a lab=fb}
C {lab_pin.sym} 1920 1330 0 0 {name=lr0b lab=icpr1}
C {lab_pin.sym} 1900 1300 0 0 {name=lr0c lab=vss}
T {unit of R1 (W 1.41, L 51), nine in series, 108 k: vdd/2 gives 8.3 uA and tracks R1} 1960 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=R41 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=lr1a lab=icpr1}
C {lab_pin.sym} 0 1630 0 0 {name=lr1b lab=icpr2}
C {lab_pin.sym} -20 1600 0 0 {name=lr1c lab=vss}
T {ICP_REF RESISTOR, CONTINUED} 0 1520 0 0 0.3 0.3 {}
T {R1's unit} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 1600 0 0 {name=R42 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1570 0 0 {name=lr2a lab=icpr2}
C {lab_pin.sym} 260 1630 0 0 {name=lr2b lab=icpr3}
C {lab_pin.sym} 240 1600 0 0 {name=lr2c lab=vss}
T {R1's unit} 300 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1600 0 0 {name=R43 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1570 0 0 {name=lr3a lab=icpr3}
C {lab_pin.sym} 520 1630 0 0 {name=lr3b lab=icpr4}
C {lab_pin.sym} 500 1600 0 0 {name=lr3c lab=vss}
T {R1's unit} 560 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 1600 0 0 {name=R44 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1570 0 0 {name=lr4a lab=icpr4}
C {lab_pin.sym} 780 1630 0 0 {name=lr4b lab=icpr5}
C {lab_pin.sym} 760 1600 0 0 {name=lr4c lab=vss}
T {R1's unit} 820 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1600 0 0 {name=R45 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1570 0 0 {name=lr5a lab=icpr5}
C {lab_pin.sym} 1040 1630 0 0 {name=lr5b lab=icpr6}
C {lab_pin.sym} 1020 1600 0 0 {name=lr5c lab=vss}
T {R1's unit} 1080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1600 0 0 {name=R46 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1570 0 0 {name=lr6a lab=icpr6}
C {lab_pin.sym} 1300 1630 0 0 {name=lr6b lab=icpr7}
C {lab_pin.sym} 1280 1600 0 0 {name=lr6c lab=vss}
T {R1's unit} 1340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1600 0 0 {name=R47 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1570 0 0 {name=lr7a lab=icpr7}
C {lab_pin.sym} 1560 1630 0 0 {name=lr7b lab=icpr8}
C {lab_pin.sym} 1540 1600 0 0 {name=lr7c lab=vss}
T {R1's unit} 1600 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 1600 0 0 {name=R48 W=1.41 L=51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1570 0 0 {name=lr8a lab=icpr8}
C {lab_pin.sym} 1820 1630 0 0 {name=lr8b lab=vss}
C {lab_pin.sym} 1800 1600 0 0 {name=lr8c lab=vss}
T {R1's unit} 1860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 1300 0 0 {name=C40 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 2180 1270 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2180 1330 0 0 {name=l113 lab=gp}
T {dominant pole, 2 pF} 2220 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1300 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1270 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 2420 1300 0 0 {name=l115 lab=en}
C {lab_pin.sym} 2460 1330 0 0 {name=l116 lab=gp}
C {lab_pin.sym} 2460 1300 0 0 {name=l117 lab=vdd}
T {parks gp at vdd} 2480 1240 0 0 0.2 0.2 {}
