v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P SIDE} 0 -420 0 0 0.4 0.4 {}
T {N SIDE} 0 180 0 0 0.4 0.4 {}
T {One unit is one cap_mim_m3_1 instance, so every unit draws its own mismatch. Copies made with m= would share one draw.
The MIM model's c1 is the met3 bottom plate: it goes to the switch, and for the bridge to LSBN.} 0 -520 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=TOP_P}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=TOP_N}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=LSBN_P}
C {iopin.sym} -300 -310 0 0 {name=p4 lab=LSBN_N}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=MSB_P[30:0]}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=MSB_N[30:0]}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=LSB_P[4:0]}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=LSB_N[4:0]}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=TRIM_P[5:0]}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=TRIM_N[5:0]}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=DUMB}
C {iopin.sym} -300 -70 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CMP[30:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {unit C, 63.8 fF at tt} 20 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=TOP_P}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=MSB_P[30:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -300 0 0 {name=CBP[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {2C bridge of units} 170 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -330 0 1 {name=l3 lab=TOP_P}
C {lab_pin.sym} 150 -270 0 1 {name=l4 lab=LSBN_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CLP0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {LSB bank, 2^b units} 320 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=LSBN_P}
C {lab_pin.sym} 300 -270 0 1 {name=l6 lab=LSB_P[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=CLP1[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l7 lab=LSBN_P}
C {lab_pin.sym} 400 -270 0 1 {name=l8 lab=LSB_P[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=CLP2[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l9 lab=LSBN_P}
C {lab_pin.sym} 500 -270 0 1 {name=l10 lab=LSB_P[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=CLP3[7:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=l11 lab=LSBN_P}
C {lab_pin.sym} 600 -270 0 1 {name=l12 lab=LSB_P[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CLP4[15:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l13 lab=LSBN_P}
C {lab_pin.sym} 700 -270 0 1 {name=l14 lab=LSB_P[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -300 0 0 {name=CTP0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
T {trim, C/8 squares, 2^b units} 870 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 850 -330 0 1 {name=l15 lab=LSBN_P}
C {lab_pin.sym} 850 -270 0 1 {name=l16 lab=TRIM_P[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -300 0 0 {name=CTP1[1:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 -330 0 1 {name=l17 lab=LSBN_P}
C {lab_pin.sym} 950 -270 0 1 {name=l18 lab=TRIM_P[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -300 0 0 {name=CTP2[3:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -330 0 1 {name=l19 lab=LSBN_P}
C {lab_pin.sym} 1050 -270 0 1 {name=l20 lab=TRIM_P[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -300 0 0 {name=CTP3[7:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -330 0 1 {name=l21 lab=LSBN_P}
C {lab_pin.sym} 1150 -270 0 1 {name=l22 lab=TRIM_P[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -300 0 0 {name=CTP4[15:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 -330 0 1 {name=l23 lab=LSBN_P}
C {lab_pin.sym} 1250 -270 0 1 {name=l24 lab=TRIM_P[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -300 0 0 {name=CTP5[31:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -330 0 1 {name=l25 lab=LSBN_P}
C {lab_pin.sym} 1350 -270 0 1 {name=l26 lab=TRIM_P[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CDP[10:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {dummy: 11 units, 5 C/8 and one sized cell, set after extraction} 1520 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -330 0 1 {name=l27 lab=LSBN_P}
C {lab_pin.sym} 1500 -270 0 1 {name=l28 lab=DUMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=CDTP[4:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
T {dummy 5C/8} 1620 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -330 0 1 {name=l29 lab=LSBN_P}
C {lab_pin.sym} 1600 -270 0 1 {name=l30 lab=DUMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CMN[30:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {unit C, 63.8 fF at tt} 20 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l51 lab=TOP_N}
C {lab_pin.sym} 0 330 0 1 {name=l52 lab=MSB_N[30:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=CBN[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {2C bridge of units} 170 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 270 0 1 {name=l53 lab=TOP_N}
C {lab_pin.sym} 150 330 0 1 {name=l54 lab=LSBN_N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CLN0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {LSB bank, 2^b units} 320 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l55 lab=LSBN_N}
C {lab_pin.sym} 300 330 0 1 {name=l56 lab=LSB_N[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CLN1[1:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l57 lab=LSBN_N}
C {lab_pin.sym} 400 330 0 1 {name=l58 lab=LSB_N[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CLN2[3:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l59 lab=LSBN_N}
C {lab_pin.sym} 500 330 0 1 {name=l60 lab=LSB_N[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CLN3[7:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l61 lab=LSBN_N}
C {lab_pin.sym} 600 330 0 1 {name=l62 lab=LSB_N[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CLN4[15:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l63 lab=LSBN_N}
C {lab_pin.sym} 700 330 0 1 {name=l64 lab=LSB_N[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 300 0 0 {name=CTN0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
T {trim, C/8 squares, 2^b units} 870 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 850 270 0 1 {name=l65 lab=LSBN_N}
C {lab_pin.sym} 850 330 0 1 {name=l66 lab=TRIM_N[0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 300 0 0 {name=CTN1[1:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 950 270 0 1 {name=l67 lab=LSBN_N}
C {lab_pin.sym} 950 330 0 1 {name=l68 lab=TRIM_N[1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 300 0 0 {name=CTN2[3:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 270 0 1 {name=l69 lab=LSBN_N}
C {lab_pin.sym} 1050 330 0 1 {name=l70 lab=TRIM_N[2]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 300 0 0 {name=CTN3[7:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 270 0 1 {name=l71 lab=LSBN_N}
C {lab_pin.sym} 1150 330 0 1 {name=l72 lab=TRIM_N[3]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=CTN4[15:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1250 270 0 1 {name=l73 lab=LSBN_N}
C {lab_pin.sym} 1250 330 0 1 {name=l74 lab=TRIM_N[4]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 300 0 0 {name=CTN5[31:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 270 0 1 {name=l75 lab=LSBN_N}
C {lab_pin.sym} 1350 330 0 1 {name=l76 lab=TRIM_N[5]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CDN[10:0] model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {dummy: 11 units, 5 C/8 and one sized cell, set after extraction} 1520 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l77 lab=LSBN_N}
C {lab_pin.sym} 1500 330 0 1 {name=l78 lab=DUMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=CDTN[4:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
T {dummy 5C/8} 1620 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 1 {name=l79 lab=LSBN_N}
C {lab_pin.sym} 1600 330 0 1 {name=l80 lab=DUMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=CDXP model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
T {sized cell: its edge bias balances the C/8 squares and the wiring over the corners} 1720 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -330 0 1 {name=lxP1 lab=LSBN_P}
C {lab_pin.sym} 1700 -270 0 1 {name=lxP2 lab=DUMB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CDXN model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
T {sized cell: its edge bias balances the C/8 squares and the wiring over the corners} 1720 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 270 0 1 {name=lxN1 lab=LSBN_N}
C {lab_pin.sym} 1700 330 0 1 {name=lxN2 lab=DUMB}
