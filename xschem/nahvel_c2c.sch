v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=inn}
C {opin.sym} -600 0 0 0 {name=p5 lab=out}
C {ipin.sym} -600 40 0 0 {name=p6 lab=ibias}
T {INPUT COUPLING AND SELF-BIASED INVERTERS} -400 -620 0 0 0.3 0.3 {}
T {RESTORE AND CROSS-COUPLE} 800 -620 0 0 0.3 0.3 {}
T {OUTPUT DRIVER} 1800 -620 0 0 0.3 0.3 {}
T {BIAS TERMINATION} -400 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -480 0 0 {name=Cp model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} -400 -510 0 0 {name=l7 lab=gate_p}
C {lab_pin.sym} -400 -450 0 0 {name=l8 lab=inp}
T {60 fF, blocks the input CM} -380 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -480 0 0 {name=Rp W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -510 0 0 {name=l9 lab=amp_p}
C {lab_pin.sym} -200 -450 0 0 {name=l10 lab=gate_p}
C {lab_pin.sym} -220 -480 0 0 {name=l11 lab=vss}
T {33 k, gate DC at the trip point} -180 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=MAp1 L=0.15 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -220 0 0 {name=l12 lab=amp_p}
C {lab_pin.sym} -420 -250 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} -380 -280 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -380 -250 0 0 {name=l15 lab=vdd}
T {twice the restore stage, same trip} -360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -50 0 0 {name=MAp2 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -80 0 0 {name=l16 lab=amp_p}
C {lab_pin.sym} -420 -50 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} -380 -20 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -380 -50 0 0 {name=l19 lab=vss}
T {twice the restore stage, same trip} -360 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -480 0 0 {name=Cn model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -510 0 0 {name=l20 lab=gate_n}
C {lab_pin.sym} 200 -450 0 0 {name=l21 lab=inn}
T {60 fF, blocks the input CM} 220 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -480 0 0 {name=Rn W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -510 0 0 {name=l22 lab=amp_n}
C {lab_pin.sym} 400 -450 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 380 -480 0 0 {name=l24 lab=vss}
T {33 k, gate DC at the trip point} 420 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MAn1 L=0.15 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -220 0 0 {name=l25 lab=amp_n}
C {lab_pin.sym} 180 -250 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 220 -280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -250 0 0 {name=l28 lab=vdd}
T {twice the restore stage, same trip} 240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MAn2 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l29 lab=amp_n}
C {lab_pin.sym} 180 -50 0 0 {name=l30 lab=gate_n}
C {lab_pin.sym} 220 -20 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l32 lab=vss}
T {twice the restore stage, same trip} 240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 250 0 0 {name=MT1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 220 0 0 {name=l33 lab=ibias}
C {lab_pin.sym} -420 250 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} -380 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -380 250 0 0 {name=l36 lab=vss}
T {load for the 50 uA bias output} -360 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=MBp1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -420 0 0 {name=l37 lab=buffer_p}
C {lab_pin.sym} 780 -450 0 0 {name=l38 lab=amp_p}
C {lab_pin.sym} 820 -480 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 820 -450 0 0 {name=l40 lab=vdd}
T {trip at the self-bias level} 840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=MBp2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l41 lab=buffer_p}
C {lab_pin.sym} 780 -250 0 0 {name=l42 lab=amp_p}
C {lab_pin.sym} 820 -220 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l44 lab=vss}
T {trip at the self-bias level} 840 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -50 0 0 {name=MXp1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -20 0 0 {name=l45 lab=buffer_n}
C {lab_pin.sym} 780 -50 0 0 {name=l46 lab=buffer_p}
C {lab_pin.sym} 820 -80 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 -50 0 0 {name=l48 lab=vdd}
T {weak, keeps the sides complementary} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 150 0 0 {name=MXp2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l49 lab=buffer_n}
C {lab_pin.sym} 780 150 0 0 {name=l50 lab=buffer_p}
C {lab_pin.sym} 820 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 150 0 0 {name=l52 lab=vss}
T {weak, keeps the sides complementary} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=MCp1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -420 0 0 {name=l53 lab=drive_p}
C {lab_pin.sym} 980 -450 0 0 {name=l54 lab=buffer_p}
C {lab_pin.sym} 1020 -480 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 -450 0 0 {name=l56 lab=vdd}
T {P heavy for ss at -40 C} 1040 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=MCp2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l57 lab=drive_p}
C {lab_pin.sym} 980 -250 0 0 {name=l58 lab=buffer_p}
C {lab_pin.sym} 1020 -220 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 -250 0 0 {name=l60 lab=vss}
T {fanout 3 into the driver} 1040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=MBn1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -420 0 0 {name=l61 lab=buffer_n}
C {lab_pin.sym} 1180 -450 0 0 {name=l62 lab=amp_n}
C {lab_pin.sym} 1220 -480 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 -450 0 0 {name=l64 lab=vdd}
T {trip at the self-bias level} 1240 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=MBn2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 0 {name=l65 lab=buffer_n}
C {lab_pin.sym} 1180 -250 0 0 {name=l66 lab=amp_n}
C {lab_pin.sym} 1220 -220 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 -250 0 0 {name=l68 lab=vss}
T {trip at the self-bias level} 1240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MXn1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -20 0 0 {name=l69 lab=buffer_p}
C {lab_pin.sym} 1180 -50 0 0 {name=l70 lab=buffer_n}
C {lab_pin.sym} 1220 -80 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -50 0 0 {name=l72 lab=vdd}
T {weak, keeps the sides complementary} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 150 0 0 {name=MXn2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l73 lab=buffer_p}
C {lab_pin.sym} 1180 150 0 0 {name=l74 lab=buffer_n}
C {lab_pin.sym} 1220 180 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l76 lab=vss}
T {weak, keeps the sides complementary} 1240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MCn1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -420 0 0 {name=l77 lab=drive_n}
C {lab_pin.sym} 1380 -450 0 0 {name=l78 lab=buffer_n}
C {lab_pin.sym} 1420 -480 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 -450 0 0 {name=l80 lab=vdd}
T {P heavy for ss at -40 C} 1440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=MCn2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -280 0 0 {name=l81 lab=drive_n}
C {lab_pin.sym} 1380 -250 0 0 {name=l82 lab=buffer_n}
C {lab_pin.sym} 1420 -220 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1420 -250 0 0 {name=l84 lab=vss}
T {fanout 3 into the driver} 1440 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -450 0 0 {name=MD1 L=0.15 W=5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1780 -450 0 0 {name=l86 lab=drive_p}
C {lab_pin.sym} 1820 -480 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1820 -450 0 0 {name=l88 lab=vdd}
T {160 fF at 3.2 GHz, ss at -40 C} 1840 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -250 0 0 {name=MD2 L=0.15 W=1.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l89 lab=out}
C {lab_pin.sym} 1780 -250 0 0 {name=l90 lab=drive_p}
C {lab_pin.sym} 1820 -220 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1820 -250 0 0 {name=l92 lab=vss}
T {sets duty at the clkinv_16 output} 1840 -270 0 0 0.2 0.2 {}
