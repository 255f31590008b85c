v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tankn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ibias}
C {ipin.sym} -400 400 0 0 {name=p11 lab=en}
T {TAIL AND ENABLE} -200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {one 50 uA unit, long against flicker} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mpass L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bias switch, no DC current} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {holds tail gate low when off} 660 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 0 0 0 {name=Xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 0 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=enb}
T {enable inverse} 860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mtail L=2 W=8 nf=1 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {3.5 mA, 70 units} 1260 40 0 0 0.2 0.2 {}
T {CROSS-COUPLED CORE} -200 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=Mp1 L=0.35 W=320 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l19 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 500 0 0 {name=l20 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {lvt and wide to lift tank common mode} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=Mp2 L=0.35 W=320 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l23 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 380 500 0 0 {name=l24 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 420 530 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {matches Mp1} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=Mn1 L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l27 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 800 0 0 {name=l28 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 830 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 800 0 0 {name=l30 sig_type=std_logic lab=vss}
T {start-up gm at slow, lvt for tail headroom} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=Mn2 L=0.15 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l31 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 380 800 0 0 {name=l32 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 420 830 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 800 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches Mn1} 460 840 0 0 0.2 0.2 {}
C {capa.sym} 800 500 0 0 {name=Cw_tankp value=20f m=1}
C {lab_pin.sym} 800 470 0 0 {name=l35 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 800 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate, 100 um} 830 540 0 0 0.2 0.2 {}
C {capa.sym} 1000 500 0 0 {name=Cw_tankn value=20f m=1}
C {lab_pin.sym} 1000 470 0 0 {name=l37 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1000 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire estimate, 100 um} 1030 540 0 0 0.2 0.2 {}
T {VARACTOR GATE REFERENCE} 1600 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mrn L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l39 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1580 0 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 30 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l42 sig_type=std_logic lab=vss}
T {quarter of Mdiode, about 12 uA into the reference} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Mpd L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l43 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1880 0 0 0 {name=l44 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 1920 30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {long against vdd, low drop at vref} 1960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Mpr L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l47 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2180 0 0 0 {name=l48 sig_type=std_logic lab=pdiode}
C {lab_pin.sym} 2220 30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {matches Mpd} 2260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Mrep L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l51 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2480 0 0 0 {name=l52 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2520 30 0 0 {name=l53 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} 2520 0 0 0 {name=l54 sig_type=std_logic lab=vss}
T {one varactor finger, source on vlevel} 2560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Mlev L=4 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l55 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} 2780 0 0 0 {name=l56 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} 2820 30 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wide and long, vlevel near 0.68 V with little drift} 2860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 0 0 0 {name=Cref model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3100 30 0 0 {name=l60 sig_type=std_logic lab=vss}
T {about 0.8 pF, filters vref} 3130 40 0 0 0.2 0.2 {}
T {VARACTORS} -200 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mvarp L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l61 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 1230 0 0 {name=l63 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 1200 0 0 {name=l64 sig_type=std_logic lab=vss}
T {W 128 for 150 to 240 MHz/V at lock; 130 at slow, code 7} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Mvarn L=0.5 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l65 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 380 1200 0 0 {name=l66 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 1230 0 0 {name=l67 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {matches Mvarp} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=Ccp model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l69 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 800 1230 0 0 {name=l70 sig_type=std_logic lab=gp}
T {3.6 pF, about six times the varactor} 830 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=Ccn model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l71 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1100 1230 0 0 {name=l72 sig_type=std_logic lab=gn}
T {matches Ccp} 1130 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=Rgp W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l73 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1400 1230 0 0 {name=l74 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1380 1200 0 0 {name=l75 sig_type=std_logic lab=vss}
T {about 22 kOhm, small loss beside the coil} 1430 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=Rgn W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1170 0 0 {name=l76 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1700 1230 0 0 {name=l77 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1680 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {matches Rgp} 1730 1240 0 0 0.2 0.2 {}
T {CAPACITOR BANK} -200 1450 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 3600 0 0 {name=Xbit0 VGND=vss VNB=vss VPB=vref VPWR=vref prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 3600 0 0 {name=l79 sig_type=std_logic lab=b0}
C {lab_pin.sym} -160 3600 0 0 {name=l80 sig_type=std_logic lab=bitn0}
T {bank rail on vref, not vdd} -240 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=Cbp0 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1570 0 0 {name=l81 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 200 1630 0 0 {name=l82 sig_type=std_logic lab=sp0}
T {unit step about 45 MHz at 3.2 GHz} 230 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1600 0 0 {name=Cbn0 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l83 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 500 1630 0 0 {name=l84 sig_type=std_logic lab=sn0}
T {unit} 530 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 1800 0 0 {name=Msw0 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 1770 0 0 {name=l85 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 330 1800 0 0 {name=l86 sig_type=std_logic lab=b0}
C {lab_pin.sym} 370 1830 0 0 {name=l87 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 370 1800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {low loss at code 15} 410 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 2000 0 0 {name=Rbp0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 1970 0 0 {name=l89 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 250 2030 0 0 {name=l90 sig_type=std_logic lab=bitn0}
C {lab_pin.sym} 230 2000 0 0 {name=l91 sig_type=std_logic lab=vss}
T {about 55 kOhm, high Q when off} 280 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 2000 0 0 {name=Rbn0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1970 0 0 {name=l92 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 450 2030 0 0 {name=l93 sig_type=std_logic lab=bitn0}
C {lab_pin.sym} 430 2000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit} 480 2040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -600 3600 0 0 {name=Xbit1 VGND=vss VNB=vss VPB=vref VPWR=vref prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -640 3600 0 0 {name=l95 sig_type=std_logic lab=b1}
C {lab_pin.sym} -560 3600 0 0 {name=l96 sig_type=std_logic lab=bitn1}
T {same} -640 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=Cbp1 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l97 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1000 1630 0 0 {name=l98 sig_type=std_logic lab=sp1}
T {unit} 1030 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1600 0 0 {name=Cbn1 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 0 {name=l99 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1300 1630 0 0 {name=l100 sig_type=std_logic lab=sn1}
T {unit} 1330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 1800 0 0 {name=Msw1 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 1770 0 0 {name=l101 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1130 1800 0 0 {name=l102 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1170 1830 0 0 {name=l103 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1170 1800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {unit} 1210 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 2000 0 0 {name=Rbp1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 1970 0 0 {name=l105 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1050 2030 0 0 {name=l106 sig_type=std_logic lab=bitn1}
C {lab_pin.sym} 1030 2000 0 0 {name=l107 sig_type=std_logic lab=vss}
T {unit} 1080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 2000 0 0 {name=Rbn1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 1970 0 0 {name=l108 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1250 2030 0 0 {name=l109 sig_type=std_logic lab=bitn1}
C {lab_pin.sym} 1230 2000 0 0 {name=l110 sig_type=std_logic lab=vss}
T {unit} 1280 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=Cbp2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 0 {name=l111 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 1630 0 0 {name=l112 sig_type=std_logic lab=sp2}
T {unit} 1830 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1600 0 0 {name=Cbn2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l113 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2100 1630 0 0 {name=l114 sig_type=std_logic lab=sn2}
T {unit} 2130 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 1800 0 0 {name=Msw2 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 1770 0 0 {name=l115 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1930 1800 0 0 {name=l116 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1970 1830 0 0 {name=l117 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1970 1800 0 0 {name=l118 sig_type=std_logic lab=vss}
T {unit} 2010 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1850 2000 0 0 {name=Rbp2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 1970 0 0 {name=l119 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1850 2030 0 0 {name=l120 sig_type=std_logic lab=bitn1}
C {lab_pin.sym} 1830 2000 0 0 {name=l121 sig_type=std_logic lab=vss}
T {unit} 1880 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2050 2000 0 0 {name=Rbn2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2050 1970 0 0 {name=l122 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2050 2030 0 0 {name=l123 sig_type=std_logic lab=bitn1}
C {lab_pin.sym} 2030 2000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {unit} 2080 2040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -1000 3600 0 0 {name=Xbit2 VGND=vss VNB=vss VPB=vref VPWR=vref prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1040 3600 0 0 {name=l125 sig_type=std_logic lab=b2}
C {lab_pin.sym} -960 3600 0 0 {name=l126 sig_type=std_logic lab=bitn2}
T {same} -1040 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1600 0 0 {name=Cbp3 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 0 {name=l127 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2600 1630 0 0 {name=l128 sig_type=std_logic lab=sp3}
T {unit} 2630 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1600 0 0 {name=Cbn3 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 1570 0 0 {name=l129 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2900 1630 0 0 {name=l130 sig_type=std_logic lab=sn3}
T {unit} 2930 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1800 0 0 {name=Msw3 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 1770 0 0 {name=l131 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2730 1800 0 0 {name=l132 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2770 1830 0 0 {name=l133 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 2770 1800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {unit} 2810 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2650 2000 0 0 {name=Rbp3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2650 1970 0 0 {name=l135 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2650 2030 0 0 {name=l136 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 2630 2000 0 0 {name=l137 sig_type=std_logic lab=vss}
T {unit} 2680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2850 2000 0 0 {name=Rbn3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 1970 0 0 {name=l138 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 2850 2030 0 0 {name=l139 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 2830 2000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {unit} 2880 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1600 0 0 {name=Cbp4 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 1570 0 0 {name=l141 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 3400 1630 0 0 {name=l142 sig_type=std_logic lab=sp4}
T {unit} 3430 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 1600 0 0 {name=Cbn4 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 1570 0 0 {name=l143 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 3700 1630 0 0 {name=l144 sig_type=std_logic lab=sn4}
T {unit} 3730 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 1800 0 0 {name=Msw4 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 1770 0 0 {name=l145 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 3530 1800 0 0 {name=l146 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3570 1830 0 0 {name=l147 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 3570 1800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit} 3610 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3450 2000 0 0 {name=Rbp4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 1970 0 0 {name=l149 sig_type=std_logic lab=sp4}
C {lab_pin.sym} 3450 2030 0 0 {name=l150 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 3430 2000 0 0 {name=l151 sig_type=std_logic lab=vss}
T {unit} 3480 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3650 2000 0 0 {name=Rbn4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3650 1970 0 0 {name=l152 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 3650 2030 0 0 {name=l153 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 3630 2000 0 0 {name=l154 sig_type=std_logic lab=vss}
T {unit} 3680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 1600 0 0 {name=Cbp5 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 1570 0 0 {name=l155 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 4200 1630 0 0 {name=l156 sig_type=std_logic lab=sp5}
T {unit} 4230 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 1600 0 0 {name=Cbn5 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 1570 0 0 {name=l157 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 4500 1630 0 0 {name=l158 sig_type=std_logic lab=sn5}
T {unit} 4530 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 1800 0 0 {name=Msw5 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4370 1770 0 0 {name=l159 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 4330 1800 0 0 {name=l160 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4370 1830 0 0 {name=l161 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 4370 1800 0 0 {name=l162 sig_type=std_logic lab=vss}
T {unit} 4410 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4250 2000 0 0 {name=Rbp5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4250 1970 0 0 {name=l163 sig_type=std_logic lab=sp5}
C {lab_pin.sym} 4250 2030 0 0 {name=l164 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 4230 2000 0 0 {name=l165 sig_type=std_logic lab=vss}
T {unit} 4280 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4450 2000 0 0 {name=Rbn5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4450 1970 0 0 {name=l166 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 4450 2030 0 0 {name=l167 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 4430 2000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {unit} 4480 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 1600 0 0 {name=Cbp6 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 1570 0 0 {name=l169 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 5000 1630 0 0 {name=l170 sig_type=std_logic lab=sp6}
T {unit} 5030 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 1600 0 0 {name=Cbn6 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 1570 0 0 {name=l171 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 5300 1630 0 0 {name=l172 sig_type=std_logic lab=sn6}
T {unit} 5330 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5150 1800 0 0 {name=Msw6 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5170 1770 0 0 {name=l173 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 5130 1800 0 0 {name=l174 sig_type=std_logic lab=b2}
C {lab_pin.sym} 5170 1830 0 0 {name=l175 sig_type=std_logic lab=sn6}
C {lab_pin.sym} 5170 1800 0 0 {name=l176 sig_type=std_logic lab=vss}
T {unit} 5210 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5050 2000 0 0 {name=Rbp6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5050 1970 0 0 {name=l177 sig_type=std_logic lab=sp6}
C {lab_pin.sym} 5050 2030 0 0 {name=l178 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 5030 2000 0 0 {name=l179 sig_type=std_logic lab=vss}
T {unit} 5080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5250 2000 0 0 {name=Rbn6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5250 1970 0 0 {name=l180 sig_type=std_logic lab=sn6}
C {lab_pin.sym} 5250 2030 0 0 {name=l181 sig_type=std_logic lab=bitn2}
C {lab_pin.sym} 5230 2000 0 0 {name=l182 sig_type=std_logic lab=vss}
T {unit} 5280 2040 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -1400 3600 0 0 {name=Xbit3 VGND=vss VNB=vss VPB=vref VPWR=vref prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -1440 3600 0 0 {name=l183 sig_type=std_logic lab=b3}
C {lab_pin.sym} -1360 3600 0 0 {name=l184 sig_type=std_logic lab=bitn3}
T {same} -1440 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 1600 0 0 {name=Cbp7 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 1570 0 0 {name=l185 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 5800 1630 0 0 {name=l186 sig_type=std_logic lab=sp7}
T {unit} 5830 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6100 1600 0 0 {name=Cbn7 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 6100 1570 0 0 {name=l187 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 6100 1630 0 0 {name=l188 sig_type=std_logic lab=sn7}
T {unit} 6130 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5950 1800 0 0 {name=Msw7 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5970 1770 0 0 {name=l189 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 5930 1800 0 0 {name=l190 sig_type=std_logic lab=b3}
C {lab_pin.sym} 5970 1830 0 0 {name=l191 sig_type=std_logic lab=sn7}
C {lab_pin.sym} 5970 1800 0 0 {name=l192 sig_type=std_logic lab=vss}
T {unit} 6010 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5850 2000 0 0 {name=Rbp7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5850 1970 0 0 {name=l193 sig_type=std_logic lab=sp7}
C {lab_pin.sym} 5850 2030 0 0 {name=l194 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 5830 2000 0 0 {name=l195 sig_type=std_logic lab=vss}
T {unit} 5880 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6050 2000 0 0 {name=Rbn7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6050 1970 0 0 {name=l196 sig_type=std_logic lab=sn7}
C {lab_pin.sym} 6050 2030 0 0 {name=l197 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 6030 2000 0 0 {name=l198 sig_type=std_logic lab=vss}
T {unit} 6080 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2500 0 0 {name=Cbp8 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 2470 0 0 {name=l199 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 200 2530 0 0 {name=l200 sig_type=std_logic lab=sp8}
T {unit} 230 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2500 0 0 {name=Cbn8 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 2470 0 0 {name=l201 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 500 2530 0 0 {name=l202 sig_type=std_logic lab=sn8}
T {unit} 530 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 2700 0 0 {name=Msw8 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 2670 0 0 {name=l203 sig_type=std_logic lab=sp8}
C {lab_pin.sym} 330 2700 0 0 {name=l204 sig_type=std_logic lab=b3}
C {lab_pin.sym} 370 2730 0 0 {name=l205 sig_type=std_logic lab=sn8}
C {lab_pin.sym} 370 2700 0 0 {name=l206 sig_type=std_logic lab=vss}
T {unit} 410 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 2900 0 0 {name=Rbp8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 2870 0 0 {name=l207 sig_type=std_logic lab=sp8}
C {lab_pin.sym} 250 2930 0 0 {name=l208 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 230 2900 0 0 {name=l209 sig_type=std_logic lab=vss}
T {unit} 280 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 2900 0 0 {name=Rbn8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 2870 0 0 {name=l210 sig_type=std_logic lab=sn8}
C {lab_pin.sym} 450 2930 0 0 {name=l211 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 430 2900 0 0 {name=l212 sig_type=std_logic lab=vss}
T {unit} 480 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2500 0 0 {name=Cbp9 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 2470 0 0 {name=l213 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1000 2530 0 0 {name=l214 sig_type=std_logic lab=sp9}
T {unit} 1030 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2500 0 0 {name=Cbn9 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 2470 0 0 {name=l215 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1300 2530 0 0 {name=l216 sig_type=std_logic lab=sn9}
T {unit} 1330 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 2700 0 0 {name=Msw9 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 2670 0 0 {name=l217 sig_type=std_logic lab=sp9}
C {lab_pin.sym} 1130 2700 0 0 {name=l218 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1170 2730 0 0 {name=l219 sig_type=std_logic lab=sn9}
C {lab_pin.sym} 1170 2700 0 0 {name=l220 sig_type=std_logic lab=vss}
T {unit} 1210 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 2900 0 0 {name=Rbp9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 2870 0 0 {name=l221 sig_type=std_logic lab=sp9}
C {lab_pin.sym} 1050 2930 0 0 {name=l222 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 1030 2900 0 0 {name=l223 sig_type=std_logic lab=vss}
T {unit} 1080 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1250 2900 0 0 {name=Rbn9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1250 2870 0 0 {name=l224 sig_type=std_logic lab=sn9}
C {lab_pin.sym} 1250 2930 0 0 {name=l225 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 1230 2900 0 0 {name=l226 sig_type=std_logic lab=vss}
T {unit} 1280 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2500 0 0 {name=Cbp10 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 2470 0 0 {name=l227 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1800 2530 0 0 {name=l228 sig_type=std_logic lab=sp10}
T {unit} 1830 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2500 0 0 {name=Cbn10 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 0 {name=l229 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2100 2530 0 0 {name=l230 sig_type=std_logic lab=sn10}
T {unit} 2130 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 2700 0 0 {name=Msw10 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1970 2670 0 0 {name=l231 sig_type=std_logic lab=sp10}
C {lab_pin.sym} 1930 2700 0 0 {name=l232 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1970 2730 0 0 {name=l233 sig_type=std_logic lab=sn10}
C {lab_pin.sym} 1970 2700 0 0 {name=l234 sig_type=std_logic lab=vss}
T {unit} 2010 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1850 2900 0 0 {name=Rbp10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1850 2870 0 0 {name=l235 sig_type=std_logic lab=sp10}
C {lab_pin.sym} 1850 2930 0 0 {name=l236 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 1830 2900 0 0 {name=l237 sig_type=std_logic lab=vss}
T {unit} 1880 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2050 2900 0 0 {name=Rbn10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2050 2870 0 0 {name=l238 sig_type=std_logic lab=sn10}
C {lab_pin.sym} 2050 2930 0 0 {name=l239 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 2030 2900 0 0 {name=l240 sig_type=std_logic lab=vss}
T {unit} 2080 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2500 0 0 {name=Cbp11 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 2470 0 0 {name=l241 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2600 2530 0 0 {name=l242 sig_type=std_logic lab=sp11}
T {unit} 2630 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 2500 0 0 {name=Cbn11 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 2470 0 0 {name=l243 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2900 2530 0 0 {name=l244 sig_type=std_logic lab=sn11}
T {unit} 2930 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 2700 0 0 {name=Msw11 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 2670 0 0 {name=l245 sig_type=std_logic lab=sp11}
C {lab_pin.sym} 2730 2700 0 0 {name=l246 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2770 2730 0 0 {name=l247 sig_type=std_logic lab=sn11}
C {lab_pin.sym} 2770 2700 0 0 {name=l248 sig_type=std_logic lab=vss}
T {unit} 2810 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2650 2900 0 0 {name=Rbp11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2650 2870 0 0 {name=l249 sig_type=std_logic lab=sp11}
C {lab_pin.sym} 2650 2930 0 0 {name=l250 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 2630 2900 0 0 {name=l251 sig_type=std_logic lab=vss}
T {unit} 2680 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2850 2900 0 0 {name=Rbn11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2850 2870 0 0 {name=l252 sig_type=std_logic lab=sn11}
C {lab_pin.sym} 2850 2930 0 0 {name=l253 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 2830 2900 0 0 {name=l254 sig_type=std_logic lab=vss}
T {unit} 2880 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 2500 0 0 {name=Cbp12 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 2470 0 0 {name=l255 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 3400 2530 0 0 {name=l256 sig_type=std_logic lab=sp12}
T {unit} 3430 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 2500 0 0 {name=Cbn12 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 2470 0 0 {name=l257 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 3700 2530 0 0 {name=l258 sig_type=std_logic lab=sn12}
T {unit} 3730 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 2700 0 0 {name=Msw12 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3570 2670 0 0 {name=l259 sig_type=std_logic lab=sp12}
C {lab_pin.sym} 3530 2700 0 0 {name=l260 sig_type=std_logic lab=b3}
C {lab_pin.sym} 3570 2730 0 0 {name=l261 sig_type=std_logic lab=sn12}
C {lab_pin.sym} 3570 2700 0 0 {name=l262 sig_type=std_logic lab=vss}
T {unit} 3610 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3450 2900 0 0 {name=Rbp12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3450 2870 0 0 {name=l263 sig_type=std_logic lab=sp12}
C {lab_pin.sym} 3450 2930 0 0 {name=l264 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 3430 2900 0 0 {name=l265 sig_type=std_logic lab=vss}
T {unit} 3480 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3650 2900 0 0 {name=Rbn12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3650 2870 0 0 {name=l266 sig_type=std_logic lab=sn12}
C {lab_pin.sym} 3650 2930 0 0 {name=l267 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 3630 2900 0 0 {name=l268 sig_type=std_logic lab=vss}
T {unit} 3680 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 2500 0 0 {name=Cbp13 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 2470 0 0 {name=l269 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 4200 2530 0 0 {name=l270 sig_type=std_logic lab=sp13}
T {unit} 4230 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 2500 0 0 {name=Cbn13 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 4500 2470 0 0 {name=l271 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 4500 2530 0 0 {name=l272 sig_type=std_logic lab=sn13}
T {unit} 4530 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4350 2700 0 0 {name=Msw13 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4370 2670 0 0 {name=l273 sig_type=std_logic lab=sp13}
C {lab_pin.sym} 4330 2700 0 0 {name=l274 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4370 2730 0 0 {name=l275 sig_type=std_logic lab=sn13}
C {lab_pin.sym} 4370 2700 0 0 {name=l276 sig_type=std_logic lab=vss}
T {unit} 4410 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4250 2900 0 0 {name=Rbp13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4250 2870 0 0 {name=l277 sig_type=std_logic lab=sp13}
C {lab_pin.sym} 4250 2930 0 0 {name=l278 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 4230 2900 0 0 {name=l279 sig_type=std_logic lab=vss}
T {unit} 4280 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4450 2900 0 0 {name=Rbn13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4450 2870 0 0 {name=l280 sig_type=std_logic lab=sn13}
C {lab_pin.sym} 4450 2930 0 0 {name=l281 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 4430 2900 0 0 {name=l282 sig_type=std_logic lab=vss}
T {unit} 4480 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 2500 0 0 {name=Cbp14 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 2470 0 0 {name=l283 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 5000 2530 0 0 {name=l284 sig_type=std_logic lab=sp14}
T {unit} 5030 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5300 2500 0 0 {name=Cbn14 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 5300 2470 0 0 {name=l285 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 5300 2530 0 0 {name=l286 sig_type=std_logic lab=sn14}
T {unit} 5330 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5150 2700 0 0 {name=Msw14 L=0.15 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5170 2670 0 0 {name=l287 sig_type=std_logic lab=sp14}
C {lab_pin.sym} 5130 2700 0 0 {name=l288 sig_type=std_logic lab=b3}
C {lab_pin.sym} 5170 2730 0 0 {name=l289 sig_type=std_logic lab=sn14}
C {lab_pin.sym} 5170 2700 0 0 {name=l290 sig_type=std_logic lab=vss}
T {unit} 5210 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5050 2900 0 0 {name=Rbp14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5050 2870 0 0 {name=l291 sig_type=std_logic lab=sp14}
C {lab_pin.sym} 5050 2930 0 0 {name=l292 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 5030 2900 0 0 {name=l293 sig_type=std_logic lab=vss}
T {unit} 5080 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5250 2900 0 0 {name=Rbn14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5250 2870 0 0 {name=l294 sig_type=std_logic lab=sn14}
C {lab_pin.sym} 5250 2930 0 0 {name=l295 sig_type=std_logic lab=bitn3}
C {lab_pin.sym} 5230 2900 0 0 {name=l296 sig_type=std_logic lab=vss}
T {unit} 5280 2940 0 0 0.2 0.2 {}
T {NOTES} -200 3800 0 0 0.4 0.4 {}
T {The varactors are nfet_01v8 in inversion. Its body is the substrate, so an accumulation-mode varactor cannot be made from it.} -200 3860 0 0 0.25 0.25 {}
T {The varactor gates are AC-coupled to the tank and biased from vref, which is vlevel plus the Vgs of a replica of one varactor finger.} -200 3920 0 0 0.25 0.25 {}
T {The C-V transition therefore follows the nfet_01v8 threshold over process and temperature, and neither the gate bias nor the off bank plates follow vdd.} -200 3980 0 0 0.25 0.25 {}
