v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p2 lab=a}
C {iopin.sym} -300 80 0 0 {name=p3 lab=b}
C {res.sym} 0 0 0 0 {name=R1 value=2.01 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l5 sig_type=std_logic lab=na}
T {half of 4.02 Ohm, Q = 10 at 3.2 GHz} 30 40 0 0 0.2 0.2 {}
C {ind.sym} 200 0 0 0 {name=L1 value=2n m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_pin.sym} 200 30 0 0 {name=l7 sig_type=std_logic lab=nb}
T {differential inductance} 230 40 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R2 value=2.01 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 30 0 0 {name=l9 sig_type=std_logic lab=b}
T {other half} 430 40 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 value=50f m=1}
C {lab_pin.sym} 0 270 0 0 {name=l10 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 330 0 0 {name=l11 sig_type=std_logic lab=vss}
T {end capacitance} 30 340 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=C2 value=50f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 330 0 0 {name=l13 sig_type=std_logic lab=vss}
T {end capacitance} 430 340 0 0 0.2 0.2 {}
