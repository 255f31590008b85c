v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ref}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=div}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=en}
C {opin.sym} -600 -400 0 0 {name=p6 lab=up}
C {opin.sym} -600 -360 0 0 {name=p7 lab=upb}
C {opin.sym} -600 -320 0 0 {name=p8 lab=dn}
C {opin.sym} -600 -280 0 0 {name=p9 lab=dnb}
C {opin.sym} -600 -240 0 0 {name=p10 lab=late}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MAu1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} -320 -400 0 0 {name=l1002 lab=ref}
C {lab_pin.sym} -280 -370 0 0 {name=l1003 lab=up_pre}
C {lab_pin.sym} -280 -400 0 0 {name=l1004 lab=vdd}
T {precharge while the input is low} -260 -440 0 0 0.2 0.2 {}
T {Flops, reset pull-ups and output stages at twice their first widths, so that mismatch skews up against dn by about 2.2 ps rms; keepers and the reset release stay small} -300 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MAu2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l1005 lab=up_pre}
C {lab_pin.sym} -320 -200 0 0 {name=l1006 lab=rst}
C {lab_pin.sym} -280 -170 0 0 {name=l1007 lab=up_arm}
C {lab_pin.sym} -280 -200 0 0 {name=l1008 lab=vdd}
T {no precharge during reset} -260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MAu3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1009 lab=up_arm}
C {lab_pin.sym} -20 -200 0 0 {name=l1010 lab=rst}
C {lab_pin.sym} 20 -170 0 0 {name=l1011 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l1012 lab=vss}
T {clears the arm; sets the reset to fall time} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MAu4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l1013 lab=up_n}
C {lab_pin.sym} 280 -400 0 0 {name=l1014 lab=ref}
C {lab_pin.sym} 320 -370 0 0 {name=l1015 lab=up_eval}
C {lab_pin.sym} 320 -400 0 0 {name=l1016 lab=vss}
T {evaluates on the input edge; wide against Vth mismatch, which skews up against dn} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MAu5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l1017 lab=up_eval}
C {lab_pin.sym} 280 -200 0 0 {name=l1018 lab=up_arm}
C {lab_pin.sym} 320 -170 0 0 {name=l1019 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l1020 lab=vss}
T {as the upper device, node at ground before the edge} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MAu6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l1022 lab=up_arm}
C {lab_pin.sym} 620 -370 0 0 {name=l1023 lab=up_n}
C {lab_pin.sym} 620 -400 0 0 {name=l1024 lab=vdd}
T {pulls the state back up on reset} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MAu7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l1025 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l1026 lab=up_n}
C {lab_pin.sym} 920 -370 0 0 {name=l1027 lab=qu}
C {lab_pin.sym} 920 -400 0 0 {name=l1028 lab=vdd}
T {drives the output driver, the reset gate and the late flop} 940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MAu8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l1029 lab=qu}
C {lab_pin.sym} 880 -200 0 0 {name=l1030 lab=up_n}
C {lab_pin.sym} 920 -170 0 0 {name=l1031 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l1032 lab=vss}
T {as the p device} 940 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MAu9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l1033 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l1034 lab=qu}
C {lab_pin.sym} 1220 -370 0 0 {name=l1035 lab=up_n}
C {lab_pin.sym} 1220 -400 0 0 {name=l1036 lab=vdd}
T {weak keeper, long so the edges barely see it} 1240 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MAuA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l1037 lab=up_n}
C {lab_pin.sym} 1180 -200 0 0 {name=l1038 lab=qu}
C {lab_pin.sym} 1220 -170 0 0 {name=l1039 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l1040 lab=vss}
T {weak keeper} 1240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MAuB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1041 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l1042 lab=up_n}
C {lab_pin.sym} 20 -370 0 0 {name=l1043 lab=up_arm}
C {lab_pin.sym} 20 -400 0 0 {name=l1044 lab=vdd}
T {holds the arm high while the output is set} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=MAd1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 470 0 0 {name=l1045 lab=vdd}
C {lab_pin.sym} -320 500 0 0 {name=l1046 lab=div}
C {lab_pin.sym} -280 530 0 0 {name=l1047 lab=dn_pre}
C {lab_pin.sym} -280 500 0 0 {name=l1048 lab=vdd}
T {precharge while the input is low} -260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=MAd2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 670 0 0 {name=l1049 lab=dn_pre}
C {lab_pin.sym} -320 700 0 0 {name=l1050 lab=rst}
C {lab_pin.sym} -280 730 0 0 {name=l1051 lab=dn_arm}
C {lab_pin.sym} -280 700 0 0 {name=l1052 lab=vdd}
T {no precharge during reset} -260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MAd3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l1053 lab=dn_arm}
C {lab_pin.sym} -20 700 0 0 {name=l1054 lab=rst}
C {lab_pin.sym} 20 730 0 0 {name=l1055 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l1056 lab=vss}
T {clears the arm; sets the reset to fall time} 40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MAd4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l1057 lab=dn_n}
C {lab_pin.sym} 280 500 0 0 {name=l1058 lab=div}
C {lab_pin.sym} 320 530 0 0 {name=l1059 lab=dn_eval}
C {lab_pin.sym} 320 500 0 0 {name=l1060 lab=vss}
T {evaluates on the input edge; wide against Vth mismatch, which skews up against dn} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MAd5 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l1061 lab=dn_eval}
C {lab_pin.sym} 280 700 0 0 {name=l1062 lab=dn_arm}
C {lab_pin.sym} 320 730 0 0 {name=l1063 lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=l1064 lab=vss}
T {as the upper device, node at ground before the edge} 340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MAd6 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l1065 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l1066 lab=dn_arm}
C {lab_pin.sym} 620 530 0 0 {name=l1067 lab=dn_n}
C {lab_pin.sym} 620 500 0 0 {name=l1068 lab=vdd}
T {pulls the state back up on reset} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MAd7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l1069 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l1070 lab=dn_n}
C {lab_pin.sym} 920 530 0 0 {name=l1071 lab=qd}
C {lab_pin.sym} 920 500 0 0 {name=l1072 lab=vdd}
T {drives the output driver, the reset gate and the late flop} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MAd8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l1073 lab=qd}
C {lab_pin.sym} 880 700 0 0 {name=l1074 lab=dn_n}
C {lab_pin.sym} 920 730 0 0 {name=l1075 lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=l1076 lab=vss}
T {as the p device} 940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MAd9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l1077 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l1078 lab=qd}
C {lab_pin.sym} 1220 530 0 0 {name=l1079 lab=dn_n}
C {lab_pin.sym} 1220 500 0 0 {name=l1080 lab=vdd}
T {weak keeper, long so the edges barely see it} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MAdA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l1081 lab=dn_n}
C {lab_pin.sym} 1180 700 0 0 {name=l1082 lab=qd}
C {lab_pin.sym} 1220 730 0 0 {name=l1083 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l1084 lab=vss}
T {weak keeper} 1240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MAdB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l1085 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l1086 lab=dn_n}
C {lab_pin.sym} 20 530 0 0 {name=l1087 lab=dn_arm}
C {lab_pin.sym} 20 500 0 0 {name=l1088 lab=vdd}
T {holds the arm high while the output is set} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1200 0 0 {name=MR1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1170 0 0 {name=l1089 lab=vdd}
C {lab_pin.sym} -320 1200 0 0 {name=l1090 lab=up_n}
C {lab_pin.sym} -280 1230 0 0 {name=l1091 lab=rst_p}
C {lab_pin.sym} -280 1200 0 0 {name=l1092 lab=vdd}
T {series pair raises the reset once both states are set} -260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1400 0 0 {name=MR2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1370 0 0 {name=l1093 lab=rst_p}
C {lab_pin.sym} -320 1400 0 0 {name=l1094 lab=dn_n}
C {lab_pin.sym} -280 1430 0 0 {name=l1095 lab=rst}
C {lab_pin.sym} -280 1400 0 0 {name=l1096 lab=vdd}
T {as MR1} -260 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l1097 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l1098 lab=hold_n}
C {lab_pin.sym} 20 1230 0 0 {name=l1099 lab=rst}
C {lab_pin.sym} 20 1200 0 0 {name=l1100 lab=vdd}
T {holds the reset for the hold delay} 40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l1101 lab=rst}
C {lab_pin.sym} 280 1200 0 0 {name=l1102 lab=up_n}
C {lab_pin.sym} 320 1230 0 0 {name=l1103 lab=rst_x}
C {lab_pin.sym} 320 1200 0 0 {name=l1104 lab=vss}
T {weak: the release must lose to hold_n} 340 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MR5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l1105 lab=rst}
C {lab_pin.sym} 580 1200 0 0 {name=l1106 lab=dn_n}
C {lab_pin.sym} 620 1230 0 0 {name=l1107 lab=rst_x}
C {lab_pin.sym} 620 1200 0 0 {name=l1108 lab=vss}
T {as MR4} 640 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MR6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 0 {name=l1109 lab=rst_x}
C {lab_pin.sym} 280 1400 0 0 {name=l1110 lab=hold_n}
C {lab_pin.sym} 320 1430 0 0 {name=l1111 lab=vss}
C {lab_pin.sym} 320 1400 0 0 {name=l1112 lab=vss}
T {as MR4} 340 1360 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 400 1800 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 1760 0 0 {name=l1113 lab=rst}
C {lab_pin.sym} 320 1800 0 0 {name=l1114 lab=hold_n_late}
C {lab_pin.sym} 320 1840 0 0 {name=l1115 lab=en_n}
C {lab_pin.sym} 480 1800 0 0 {name=l1116 lab=hold_n}
T {hold_n low while en is low, or from reset until the delay has passed: the reset lasts at least the delay} 260 1710 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 800 1800 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 1800 0 0 {name=l1117 lab=hold_n}
C {lab_pin.sym} 840 1800 0 0 {name=l1118 lab=hold_n_late}
T {sd3 sets the reset pulse} 660 1710 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1100 1800 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 1800 0 0 {name=l1119 lab=en}
C {lab_pin.sym} 1140 1800 0 0 {name=l1120 lab=en_n}
T {enable to hold} 960 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mu1 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=qun}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=qu}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {inverting arm, delay as gate} 1040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mu2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=qun}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=qu}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=vss}
T {inverting arm, fall sets the set-edge crossing} 1040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mu3 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l25 lab=qup}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l27 lab=qu}
C {lab_pin.sym} 1320 0 0 0 {name=l28 lab=vss}
T {pass arm, carries the reset edge} 1340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=Mu4 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l29 lab=qup}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1320 170 0 0 {name=l31 lab=qu}
C {lab_pin.sym} 1320 200 0 0 {name=l32 lab=vdd}
T {pass arm, carries the set edge; wide so it keeps up at ss and 125 C} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=Mu5 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l33 lab=up}
C {lab_pin.sym} 980 500 0 0 {name=l34 lab=qun}
C {lab_pin.sym} 1020 470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l36 lab=vdd}
T {drives pump gate and wire} 1040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=Mu6 L=0.15 W=6.9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l37 lab=up}
C {lab_pin.sym} 980 700 0 0 {name=l38 lab=qun}
C {lab_pin.sym} 1020 730 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=l40 lab=vss}
T {drives pump gate and wire} 1040 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=Mu7 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 1280 500 0 0 {name=l42 lab=qup}
C {lab_pin.sym} 1320 470 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 500 0 0 {name=l44 lab=vdd}
T {drives pump gate and wire} 1340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=Mu8 L=0.15 W=6.9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l45 lab=upb}
C {lab_pin.sym} 1280 700 0 0 {name=l46 lab=qup}
C {lab_pin.sym} 1320 730 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1320 700 0 0 {name=l48 lab=vss}
T {drives pump gate and wire} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=Mu9 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l49 lab=upb}
C {lab_pin.sym} 1580 500 0 0 {name=l50 lab=up}
C {lab_pin.sym} 1620 470 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 500 0 0 {name=l52 lab=vdd}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 1640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MuA L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l53 lab=upb}
C {lab_pin.sym} 1580 700 0 0 {name=l54 lab=up}
C {lab_pin.sym} 1620 730 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1620 700 0 0 {name=l56 lab=vss}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 1640 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=MuB L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 0 {name=l57 lab=up}
C {lab_pin.sym} 1880 500 0 0 {name=l58 lab=upb}
C {lab_pin.sym} 1920 470 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1920 500 0 0 {name=l60 lab=vdd}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 1940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MuC L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l61 lab=up}
C {lab_pin.sym} 1880 700 0 0 {name=l62 lab=upb}
C {lab_pin.sym} 1920 730 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1920 700 0 0 {name=l64 lab=vss}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 1940 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Md1 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l65 lab=qdn}
C {lab_pin.sym} 2180 0 0 0 {name=l66 lab=qd}
C {lab_pin.sym} 2220 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l68 lab=vdd}
T {inverting arm, delay as gate} 2240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Md2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l69 lab=qdn}
C {lab_pin.sym} 2180 200 0 0 {name=l70 lab=qd}
C {lab_pin.sym} 2220 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l72 lab=vss}
T {inverting arm, fall sets the set-edge crossing} 2240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=Md3 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l73 lab=qdp}
C {lab_pin.sym} 2480 0 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2520 30 0 0 {name=l75 lab=qd}
C {lab_pin.sym} 2520 0 0 0 {name=l76 lab=vss}
T {pass arm, carries the reset edge} 2540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=Md4 L=0.15 W=7.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 230 0 0 {name=l77 lab=qdp}
C {lab_pin.sym} 2480 200 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2520 170 0 0 {name=l79 lab=qd}
C {lab_pin.sym} 2520 200 0 0 {name=l80 lab=vdd}
T {pass arm, carries the set edge; wide so it keeps up at ss and 125 C} 2540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=Md5 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 530 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 2180 500 0 0 {name=l82 lab=qdn}
C {lab_pin.sym} 2220 470 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2220 500 0 0 {name=l84 lab=vdd}
T {drives pump gate and wire} 2240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=Md6 L=0.15 W=6.9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 2180 700 0 0 {name=l86 lab=qdn}
C {lab_pin.sym} 2220 730 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2220 700 0 0 {name=l88 lab=vss}
T {drives pump gate and wire} 2240 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=Md7 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=l89 lab=dnb}
C {lab_pin.sym} 2480 500 0 0 {name=l90 lab=qdp}
C {lab_pin.sym} 2520 470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2520 500 0 0 {name=l92 lab=vdd}
T {drives pump gate and wire} 2540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=Md8 L=0.15 W=6.9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 2480 700 0 0 {name=l94 lab=qdp}
C {lab_pin.sym} 2520 730 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2520 700 0 0 {name=l96 lab=vss}
T {drives pump gate and wire} 2540 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 500 0 0 {name=Md9 L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 2780 500 0 0 {name=l98 lab=dn}
C {lab_pin.sym} 2820 470 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2820 500 0 0 {name=l100 lab=vdd}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 2840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 700 0 0 {name=MdA L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l101 lab=dnb}
C {lab_pin.sym} 2780 700 0 0 {name=l102 lab=dn}
C {lab_pin.sym} 2820 730 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2820 700 0 0 {name=l104 lab=vss}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 2840 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 500 0 0 {name=MdB L=0.15 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 530 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 3080 500 0 0 {name=l106 lab=dnb}
C {lab_pin.sym} 3120 470 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 3120 500 0 0 {name=l108 lab=vdd}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 3140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=MdC L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 670 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 3080 700 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 3120 730 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3120 700 0 0 {name=l112 lab=vss}
T {weak latch, under half the output stage; stronger pulled the crossings apart} 3140 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MX0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l114 lab=up}
C {lab_pin.sym} 3420 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l116 lab=vss}
T {one gate load on every output, as the drivers were sized for} 3440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=MX1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3680 0 0 0 {name=l118 lab=upb}
C {lab_pin.sym} 3720 30 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3720 0 0 0 {name=l120 lab=vss}
T {one gate load on every output, as the drivers were sized for} 3740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MY0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 430 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3380 400 0 0 {name=l122 lab=dn}
C {lab_pin.sym} 3420 370 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l124 lab=vss}
T {one gate load on every output, as the drivers were sized for} 3440 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 400 0 0 {name=MY1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 430 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 3680 400 0 0 {name=l126 lab=dnb}
C {lab_pin.sym} 3720 370 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3720 400 0 0 {name=l128 lab=vss}
T {one gate load on every output, as the drivers were sized for} 3740 360 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -800 1400 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -840 1400 0 0 {name=l129 lab=ref}
C {lab_pin.sym} -760 1400 0 0 {name=l130 lab=ref_d1}
T {one of four in the late delay} -860 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -600 1400 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 1400 0 0 {name=l131 lab=ref_d1}
C {lab_pin.sym} -560 1400 0 0 {name=l132 lab=ref_d2}
T {one of four in the late delay} -660 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 1400 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 1400 0 0 {name=l133 lab=ref_d2}
C {lab_pin.sym} -360 1400 0 0 {name=l134 lab=ref_d3}
T {one of four in the late delay} -460 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -200 1400 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 1400 0 0 {name=l135 lab=ref_d3}
C {lab_pin.sym} -160 1400 0 0 {name=l136 lab=ref_d}
T {one of four in the late delay} -260 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -800 1800 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -840 1800 0 0 {name=l137 lab=div}
C {lab_pin.sym} -760 1800 0 0 {name=l138 lab=div_d1}
T {one of four in the late delay} -860 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -600 1800 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 1800 0 0 {name=l139 lab=div_d1}
C {lab_pin.sym} -560 1800 0 0 {name=l140 lab=div_d2}
T {one of four in the late delay} -660 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -400 1800 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 1800 0 0 {name=l141 lab=div_d2}
C {lab_pin.sym} -360 1800 0 0 {name=l142 lab=div_d3}
T {one of four in the late delay} -460 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} -200 1800 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 1800 0 0 {name=l143 lab=div_d3}
C {lab_pin.sym} -160 1800 0 0 {name=l144 lab=div_d}
T {one of four in the late delay} -260 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 1400 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 510 1380 0 0 {name=l145 lab=ref_d}
C {lab_pin.sym} 510 1400 0 0 {name=l146 lab=qu}
C {lab_pin.sym} 510 1420 0 0 {name=l147 lab=en}
C {lab_pin.sym} 690 1380 0 0 {name=l148 lab=late_up}
T {up still high} 540 1330 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 600 1800 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 510 1780 0 0 {name=l149 lab=div_d}
C {lab_pin.sym} 510 1800 0 0 {name=l150 lab=qd}
C {lab_pin.sym} 510 1820 0 0 {name=l151 lab=en}
C {lab_pin.sym} 690 1780 0 0 {name=l152 lab=late_div}
T {dn still high} 540 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1000 1800 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 910 1780 0 0 {name=l153 lab=ref_d}
C {lab_pin.sym} 910 1800 0 0 {name=l154 lab=late_div}
C {lab_pin.sym} 910 1820 0 0 {name=l155 lab=en}
C {lab_pin.sym} 1090 1780 0 0 {name=l156 lab=late_dn}
T {into reference domain} 940 1730 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 1400 1600 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1340 1580 0 0 {name=l157 lab=late_up}
C {lab_pin.sym} 1340 1620 0 0 {name=l158 lab=late_dn}
C {lab_pin.sym} 1460 1600 0 0 {name=l159 lab=late}
T {either side} 1340 1530 0 0 0.2 0.2 {}
