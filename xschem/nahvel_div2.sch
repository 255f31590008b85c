v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=inn}
C {opin.sym} -400 0 0 0 {name=p5 lab=outp}
C {opin.sym} -400 40 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p7 lab=ibias}
T {MASTER LATCH} 0 -560 0 0 0.3 0.3 {}
T {SLAVE LATCH} 1400 -560 0 0 0.3 0.3 {}
T {BIAS} -400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 -420 0 0 {name=RM1 W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -450 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 100 -390 0 0 {name=l9 lab=mn}
C {lab_pin.sym} 80 -420 0 0 {name=l10 lab=vss}
T {0.5 V swing at 0.6 mA} 120 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -420 0 0 {name=RM2 W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -450 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 900 -390 0 0 {name=l12 lab=mp}
C {lab_pin.sym} 880 -420 0 0 {name=l13 lab=vss}
T {0.5 V swing at 0.6 mA} 920 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MM1 L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l14 lab=mn}
C {lab_pin.sym} -20 -200 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 20 -170 0 0 {name=l16 lab=master_track}
C {lab_pin.sym} 20 -200 0 0 {name=l17 lab=vss}
T {steers the tail on 0.25 V} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MM2 L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=mp}
C {lab_pin.sym} 280 -200 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 320 -170 0 0 {name=l20 lab=master_track}
C {lab_pin.sym} 320 -200 0 0 {name=l21 lab=vss}
T {steers the tail on 0.25 V} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MM3 L=0.15 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l22 lab=mn}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=mp}
C {lab_pin.sym} 620 -170 0 0 {name=l24 lab=master_hold}
C {lab_pin.sym} 620 -200 0 0 {name=l25 lab=vss}
T {strong hold, 3.2 GHz at 70 mV} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MM4 L=0.15 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 880 -200 0 0 {name=l27 lab=mn}
C {lab_pin.sym} 920 -170 0 0 {name=l28 lab=master_hold}
C {lab_pin.sym} 920 -200 0 0 {name=l29 lab=vss}
T {strong hold, 3.2 GHz at 70 mV} 940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 50 0 0 {name=MM5 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 20 0 0 {name=l30 lab=master_track}
C {lab_pin.sym} 130 50 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 170 80 0 0 {name=l32 lab=master_tail}
C {lab_pin.sym} 170 50 0 0 {name=l33 lab=vss}
T {low vt for 0.8 V tank CM} 190 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 50 0 0 {name=MM6 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 20 0 0 {name=l34 lab=master_hold}
C {lab_pin.sym} 730 50 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 770 80 0 0 {name=l36 lab=master_tail}
C {lab_pin.sym} 770 50 0 0 {name=l37 lab=vss}
T {low vt for 0.8 V tank CM} 790 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MM7 L=0.5 W=4 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l38 lab=master_tail}
C {lab_pin.sym} 430 300 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 470 330 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l41 lab=vss}
T {12 x ibias, wide for tail headroom} 490 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -420 0 0 {name=RS1 W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -450 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1500 -390 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1480 -420 0 0 {name=l44 lab=vss}
T {0.5 V swing at 0.6 mA} 1520 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -420 0 0 {name=RS2 W=2 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -450 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2300 -390 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 2280 -420 0 0 {name=l47 lab=vss}
T {0.5 V swing at 0.6 mA} 2320 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 1380 -200 0 0 {name=l49 lab=mp}
C {lab_pin.sym} 1420 -170 0 0 {name=l50 lab=slave_track}
C {lab_pin.sym} 1420 -200 0 0 {name=l51 lab=vss}
T {steers the tail on 0.25 V} 1440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 1680 -200 0 0 {name=l53 lab=mn}
C {lab_pin.sym} 1720 -170 0 0 {name=l54 lab=slave_track}
C {lab_pin.sym} 1720 -200 0 0 {name=l55 lab=vss}
T {steers the tail on 0.25 V} 1740 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MS3 L=0.15 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 1980 -200 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2020 -170 0 0 {name=l58 lab=slave_hold}
C {lab_pin.sym} 2020 -200 0 0 {name=l59 lab=vss}
T {strong hold, 3.2 GHz at 70 mV} 2040 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=MS4 L=0.15 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 2280 -200 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2320 -170 0 0 {name=l62 lab=slave_hold}
C {lab_pin.sym} 2320 -200 0 0 {name=l63 lab=vss}
T {strong hold, 3.2 GHz at 70 mV} 2340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 50 0 0 {name=MS5 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 20 0 0 {name=l64 lab=slave_track}
C {lab_pin.sym} 1530 50 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 1570 80 0 0 {name=l66 lab=slave_tail}
C {lab_pin.sym} 1570 50 0 0 {name=l67 lab=vss}
T {low vt for 0.8 V tank CM} 1590 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2150 50 0 0 {name=MS6 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 20 0 0 {name=l68 lab=slave_hold}
C {lab_pin.sym} 2130 50 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 2170 80 0 0 {name=l70 lab=slave_tail}
C {lab_pin.sym} 2170 50 0 0 {name=l71 lab=vss}
T {low vt for 0.8 V tank CM} 2190 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=MS7 L=0.5 W=4 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 270 0 0 {name=l72 lab=slave_tail}
C {lab_pin.sym} 1830 300 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 1870 330 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1870 300 0 0 {name=l75 lab=vss}
T {12 x ibias, wide for tail headroom} 1890 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MB1 L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} -320 500 0 0 {name=l77 lab=ibias}
C {lab_pin.sym} -280 530 0 0 {name=l78 lab=vss}
C {lab_pin.sym} -280 500 0 0 {name=l79 lab=vss}
T {50 uA diode for the tails} -260 480 0 0 0.2 0.2 {}
