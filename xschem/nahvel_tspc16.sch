v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=rstn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {sky130_stdcells/inv_1.sym} -200 200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 200 0 0 {name=l1 lab=rstn}
C {lab_pin.sym} -160 200 0 0 {name=l2 lab=rst}
T {reset polarity} -260 130 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_2.sym} 5200 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 5160 200 0 0 {name=l3 lab=q4}
C {lab_pin.sym} 5240 200 0 0 {name=l4 lab=out}
T {drives div input and wire} 5140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M10 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=pr1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {blocks D in reset, wide to hide} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M11 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=pa1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=q1}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=pr1}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {D pull-up, first stage at 2.2 GHz slow} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M12 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=na1}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=pa1}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vdd}
T {clock, matches D pull-up} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=na1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=q1}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {D pull-down, single device} 40 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=nb1}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
T {precharge in half a cycle} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=nb1}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=na1}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=nc1}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {evaluate, two-high stack} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=nc1}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
T {clock foot, as evaluate} 440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M17 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 780 0 0 0 {name=l34 lab=nb1}
C {lab_pin.sym} 820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l36 lab=vdd}
T {output rise, drives next clock} 840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 820 230 0 0 {name=l39 lab=nd1}
C {lab_pin.sym} 820 200 0 0 {name=l40 lab=vss}
T {clock, output fall} 840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=nd1}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=nb1}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
T {output fall, two-high stack} 840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M1R L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l45 lab=q1}
C {lab_pin.sym} 1080 200 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 1120 230 0 0 {name=l47 lab=nd1}
C {lab_pin.sym} 1120 200 0 0 {name=l48 lab=vss}
T {reset only, minimum} 1140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M1S L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l49 lab=na1}
C {lab_pin.sym} 1080 400 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 1120 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1120 400 0 0 {name=l52 lab=vss}
T {clears latch in reset, minimum} 1140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M1T L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l53 lab=nb1}
C {lab_pin.sym} 1080 0 0 0 {name=l54 lab=rstn}
C {lab_pin.sym} 1120 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l56 lab=vdd}
T {holds precharge if clock stops} 1140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l57 lab=pa2}
C {lab_pin.sym} 1280 0 0 0 {name=l58 lab=q2}
C {lab_pin.sym} 1320 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l60 lab=vdd}
T {D pull-up, second stage at 1.1 GHz slow} 1340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l61 lab=na2}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=q1}
C {lab_pin.sym} 1320 170 0 0 {name=l63 lab=pa2}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vdd}
T {clock, matches D pull-up} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M23 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l65 lab=na2}
C {lab_pin.sym} 1280 400 0 0 {name=l66 lab=q2}
C {lab_pin.sym} 1320 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l68 lab=vss}
T {D pull-down, single device} 1340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M24 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l69 lab=nb2}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 1720 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l72 lab=vdd}
T {precharge in half a cycle} 1740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M25 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l73 lab=nb2}
C {lab_pin.sym} 1680 200 0 0 {name=l74 lab=na2}
C {lab_pin.sym} 1720 230 0 0 {name=l75 lab=nc2}
C {lab_pin.sym} 1720 200 0 0 {name=l76 lab=vss}
T {evaluate, two-high stack} 1740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M26 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l77 lab=nc2}
C {lab_pin.sym} 1680 400 0 0 {name=l78 lab=q1}
C {lab_pin.sym} 1720 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l80 lab=vss}
T {clock foot, as evaluate} 1740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M27 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l81 lab=q2}
C {lab_pin.sym} 2080 0 0 0 {name=l82 lab=nb2}
C {lab_pin.sym} 2120 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l84 lab=vdd}
T {output rise, drives next clock} 2140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M28 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 2080 200 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 2120 230 0 0 {name=l87 lab=nd2}
C {lab_pin.sym} 2120 200 0 0 {name=l88 lab=vss}
T {clock, output fall} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M29 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l89 lab=nd2}
C {lab_pin.sym} 2080 400 0 0 {name=l90 lab=nb2}
C {lab_pin.sym} 2120 430 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l92 lab=vss}
T {output fall, two-high stack} 2140 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M2R L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l93 lab=q2}
C {lab_pin.sym} 2380 200 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 2420 230 0 0 {name=l95 lab=nd2}
C {lab_pin.sym} 2420 200 0 0 {name=l96 lab=vss}
T {reset only, minimum} 2440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M31 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l97 lab=pa3}
C {lab_pin.sym} 2580 0 0 0 {name=l98 lab=q3}
C {lab_pin.sym} 2620 -30 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l100 lab=vdd}
T {D pull-up, low rate, small clock load} 2640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=M32 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 230 0 0 {name=l101 lab=na3}
C {lab_pin.sym} 2580 200 0 0 {name=l102 lab=q2}
C {lab_pin.sym} 2620 170 0 0 {name=l103 lab=pa3}
C {lab_pin.sym} 2620 200 0 0 {name=l104 lab=vdd}
T {clock, matches D pull-up} 2640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 0 0 {name=l105 lab=na3}
C {lab_pin.sym} 2580 400 0 0 {name=l106 lab=q3}
C {lab_pin.sym} 2620 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l108 lab=vss}
T {D pull-down, single device} 2640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l109 lab=nb3}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=q2}
C {lab_pin.sym} 3020 -30 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l112 lab=vdd}
T {precharge in half a cycle} 3040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l113 lab=nb3}
C {lab_pin.sym} 2980 200 0 0 {name=l114 lab=na3}
C {lab_pin.sym} 3020 230 0 0 {name=l115 lab=nc3}
C {lab_pin.sym} 3020 200 0 0 {name=l116 lab=vss}
T {evaluate, two-high stack} 3040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l117 lab=nc3}
C {lab_pin.sym} 2980 400 0 0 {name=l118 lab=q2}
C {lab_pin.sym} 3020 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l120 lab=vss}
T {clock foot, as evaluate} 3040 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M37 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 30 0 0 {name=l121 lab=q3}
C {lab_pin.sym} 3380 0 0 0 {name=l122 lab=nb3}
C {lab_pin.sym} 3420 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 3420 0 0 0 {name=l124 lab=vdd}
T {output rise, drives next clock} 3440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 170 0 0 {name=l125 lab=q3}
C {lab_pin.sym} 3380 200 0 0 {name=l126 lab=q2}
C {lab_pin.sym} 3420 230 0 0 {name=l127 lab=nd3}
C {lab_pin.sym} 3420 200 0 0 {name=l128 lab=vss}
T {clock, output fall} 3440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 370 0 0 {name=l129 lab=nd3}
C {lab_pin.sym} 3380 400 0 0 {name=l130 lab=nb3}
C {lab_pin.sym} 3420 430 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l132 lab=vss}
T {output fall, two-high stack} 3440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 200 0 0 {name=M3R L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 170 0 0 {name=l133 lab=q3}
C {lab_pin.sym} 3680 200 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 3720 230 0 0 {name=l135 lab=nd3}
C {lab_pin.sym} 3720 200 0 0 {name=l136 lab=vss}
T {reset only, minimum} 3740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M41 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=l137 lab=pa4}
C {lab_pin.sym} 3880 0 0 0 {name=l138 lab=q4}
C {lab_pin.sym} 3920 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3920 0 0 0 {name=l140 lab=vdd}
T {D pull-up, low rate, small clock load} 3940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 200 0 0 {name=M42 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 230 0 0 {name=l141 lab=na4}
C {lab_pin.sym} 3880 200 0 0 {name=l142 lab=q3}
C {lab_pin.sym} 3920 170 0 0 {name=l143 lab=pa4}
C {lab_pin.sym} 3920 200 0 0 {name=l144 lab=vdd}
T {clock, matches D pull-up} 3940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 400 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 370 0 0 {name=l145 lab=na4}
C {lab_pin.sym} 3880 400 0 0 {name=l146 lab=q4}
C {lab_pin.sym} 3920 430 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 3920 400 0 0 {name=l148 lab=vss}
T {D pull-down, single device} 3940 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 0 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 30 0 0 {name=l149 lab=nb4}
C {lab_pin.sym} 4280 0 0 0 {name=l150 lab=q3}
C {lab_pin.sym} 4320 -30 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 4320 0 0 0 {name=l152 lab=vdd}
T {precharge in half a cycle} 4340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 200 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 170 0 0 {name=l153 lab=nb4}
C {lab_pin.sym} 4280 200 0 0 {name=l154 lab=na4}
C {lab_pin.sym} 4320 230 0 0 {name=l155 lab=nc4}
C {lab_pin.sym} 4320 200 0 0 {name=l156 lab=vss}
T {evaluate, two-high stack} 4340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 370 0 0 {name=l157 lab=nc4}
C {lab_pin.sym} 4280 400 0 0 {name=l158 lab=q3}
C {lab_pin.sym} 4320 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 4320 400 0 0 {name=l160 lab=vss}
T {clock foot, as evaluate} 4340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 0 0 0 {name=M47 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 30 0 0 {name=l161 lab=q4}
C {lab_pin.sym} 4680 0 0 0 {name=l162 lab=nb4}
C {lab_pin.sym} 4720 -30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 4720 0 0 0 {name=l164 lab=vdd}
T {output rise, drives next clock} 4740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 200 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 170 0 0 {name=l165 lab=q4}
C {lab_pin.sym} 4680 200 0 0 {name=l166 lab=q3}
C {lab_pin.sym} 4720 230 0 0 {name=l167 lab=nd4}
C {lab_pin.sym} 4720 200 0 0 {name=l168 lab=vss}
T {clock, output fall} 4740 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 400 0 0 {name=M49 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 370 0 0 {name=l169 lab=nd4}
C {lab_pin.sym} 4680 400 0 0 {name=l170 lab=nb4}
C {lab_pin.sym} 4720 430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 4720 400 0 0 {name=l172 lab=vss}
T {output fall, two-high stack} 4740 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=M4R L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l173 lab=q4}
C {lab_pin.sym} 4980 200 0 0 {name=l174 lab=rst}
C {lab_pin.sym} 5020 230 0 0 {name=l175 lab=nd4}
C {lab_pin.sym} 5020 200 0 0 {name=l176 lab=vss}
T {reset only, minimum} 5040 160 0 0 0.2 0.2 {}
