v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM BIAS AND START-UP} 0 -1000 0 0 0.4 0.4 {}
T {FOLDED CASCODE} 0 -500 0 0 0.4 0.4 {}
T {SECOND STAGE AND MILLER} 0 100 0 0 0.4 0.4 {}
T {CMC high raises the output common mode} 1000 -560 0 0 0.3 0.3 {}
C {ipin.sym} 1000 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} 1000 -670 0 0 {name=p2 lab=INN}
C {opin.sym} 1200 -700 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1200 -670 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 1000 -640 0 0 {name=p5 lab=CMC}
C {iopin.sym} 1200 -640 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1200 -610 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MB1 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l1 lab=VBN}
C {lab_pin.sym} 80 -700 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -700 0 1 {name=l4 lab=VSS}
T {4 um fingers in every VBN mirror} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -700 0 0 {name=MB2 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -700 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 320 -670 0 1 {name=l7 lab=nrs}
C {lab_pin.sym} 320 -700 0 1 {name=l8 lab=VSS}
T {4x MB1 for the constant-gm loop} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -580 0 0 {name=RS W=1 L=7.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -610 0 1 {name=l9 lab=nrs}
C {lab_pin.sym} 300 -550 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 280 -580 0 0 {name=l11 lab=VSS}
T {2.9 k sets 30 uA at tt} 320 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -850 0 0 {name=MB3 L=1 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -880 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 80 -850 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 120 -820 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 120 -850 0 1 {name=l15 lab=VDD}
T {same as MB4} 60 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -850 0 0 {name=MB4 L=1 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -880 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 280 -850 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 320 -820 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 320 -850 0 1 {name=l19 lab=VDD}
T {lvt for headroom at ss, 1.62 V} 260 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -850 0 0 {name=MS1 L=16 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -880 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 480 -850 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 520 -820 0 1 {name=l22 lab=su}
C {lab_pin.sym} 520 -850 0 1 {name=l23 lab=VDD}
T {weak pull-up, a few uA} 460 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -700 0 0 {name=MS2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l24 lab=su}
C {lab_pin.sym} 480 -700 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 520 -670 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 520 -700 0 1 {name=l27 lab=VSS}
T {overrides MS1 once biased} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -730 0 1 {name=l28 lab=vbp}
C {lab_pin.sym} 680 -700 0 0 {name=l29 lab=su}
C {lab_pin.sym} 720 -670 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 720 -700 0 1 {name=l31 lab=VSS}
T {start-up kick on vbp} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -850 0 0 {name=MB5 L=1 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -880 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 680 -850 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 720 -820 0 1 {name=l34 lab=vcn}
C {lab_pin.sym} 720 -850 0 1 {name=l35 lab=VDD}
T {25 uA into MB6} 660 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MB6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l36 lab=vcn}
C {lab_pin.sym} 880 -700 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 920 -670 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 920 -700 0 1 {name=l39 lab=VSS}
T {narrow, so the sinks keep 0.3 V} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -850 0 0 {name=MB7 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -880 0 1 {name=l40 lab=vcp}
C {lab_pin.sym} 880 -850 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 920 -820 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 920 -850 0 1 {name=l43 lab=VSS}
T {MB1 current from MB8} 860 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -850 0 0 {name=MB8 L=0.7 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -880 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1080 -850 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 1120 -820 0 1 {name=l46 lab=vcp}
C {lab_pin.sym} 1120 -850 0 1 {name=l47 lab=VDD}
T {long and narrow, so M4 and M6 each keep 0.44 V at ff, 85 C, 1.62 V} 1060 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l48 lab=fn}
C {lab_pin.sym} 80 -200 0 0 {name=l49 lab=INP}
C {lab_pin.sym} 120 -170 0 1 {name=l50 lab=s1}
C {lab_pin.sym} 120 -200 0 1 {name=l51 lab=VSS}
T {lvt, wide and weakly inverted, so the tails keep 0.2 V at every corner} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M2 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l52 lab=fp}
C {lab_pin.sym} 280 -200 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 320 -170 0 1 {name=l54 lab=s2}
C {lab_pin.sym} 320 -200 0 1 {name=l55 lab=VSS}
T {gm 3.6 mS, 1.9 mS across RDEG} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=M3 L=1 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l56 lab=s1}
C {lab_pin.sym} 180 -50 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 220 -20 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l59 lab=VSS}
T {8x MB1, 200 uA on s1} 160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M4 L=1 W=168 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 480 -400 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 520 -370 0 1 {name=l62 lab=fn}
C {lab_pin.sym} 520 -400 0 1 {name=l63 lab=VDD}
T {14x MB4, 350 uA, 150 uA of it folded} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M5 L=1 W=168 nf=28 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 720 -370 0 1 {name=l66 lab=fp}
C {lab_pin.sym} 720 -400 0 1 {name=l67 lab=VDD}
T {as M4} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -250 0 0 {name=M6 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -280 0 1 {name=l68 lab=fn}
C {lab_pin.sym} 480 -250 0 0 {name=l69 lab=vcp}
C {lab_pin.sym} 520 -220 0 1 {name=l70 lab=an}
C {lab_pin.sym} 520 -250 0 1 {name=l71 lab=VDD}
T {wide, so it stays saturated at ff, 85 C, 1.62 V} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=M7 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l72 lab=fp}
C {lab_pin.sym} 680 -250 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 720 -220 0 1 {name=l74 lab=ap}
C {lab_pin.sym} 720 -250 0 1 {name=l75 lab=VDD}
T {as M6} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M8 L=0.5 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l76 lab=an}
C {lab_pin.sym} 480 -100 0 0 {name=l77 lab=vcn}
C {lab_pin.sym} 520 -70 0 1 {name=l78 lab=sn}
C {lab_pin.sym} 520 -100 0 1 {name=l79 lab=VSS}
T {wide, so it never limits the start-up sink at ss, -40 C} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M9 L=0.5 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l80 lab=ap}
C {lab_pin.sym} 680 -100 0 0 {name=l81 lab=vcn}
C {lab_pin.sym} 720 -70 0 1 {name=l82 lab=sp}
C {lab_pin.sym} 720 -100 0 1 {name=l83 lab=VSS}
T {as M8} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M10 L=1 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l84 lab=sn}
C {lab_pin.sym} 880 -100 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 920 -70 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l87 lab=VSS}
T {1.5x MB1, fixed 38 uA, centres the output common mode} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M11 L=1 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l88 lab=sp}
C {lab_pin.sym} 1080 -100 0 0 {name=l89 lab=VBN}
C {lab_pin.sym} 1120 -70 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l91 lab=VSS}
T {as M10} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M12 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l92 lab=sn}
C {lab_pin.sym} 880 -250 0 0 {name=l93 lab=CMC}
C {lab_pin.sym} 920 -220 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l95 lab=VSS}
T {4x the cmfb diode, 100 uA, and 4x its catch current} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=M13 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l96 lab=sp}
C {lab_pin.sym} 1080 -250 0 0 {name=l97 lab=CMC}
C {lab_pin.sym} 1120 -220 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1120 -250 0 1 {name=l99 lab=VSS}
T {as M12} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 300 0 0 {name=M14 L=0.3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l100 lab=OUTP}
C {lab_pin.sym} 80 300 0 0 {name=l101 lab=an}
C {lab_pin.sym} 120 330 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 120 300 0 1 {name=l103 lab=VSS}
T {wide, so the an and ap levels leave the folded cascode room at 1.62 V} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M15 L=0.3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l104 lab=OUTN}
C {lab_pin.sym} 280 300 0 0 {name=l105 lab=ap}
C {lab_pin.sym} 320 330 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l107 lab=VSS}
T {as M14} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 180 0 0 {name=M16 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 80 180 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 120 210 0 1 {name=l110 lab=OUTP}
C {lab_pin.sym} 120 180 0 1 {name=l111 lab=VDD}
T {20x MB4, 0.5 mA} 140 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 180 0 0 {name=M17 L=1 W=240 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 280 180 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 320 210 0 1 {name=l114 lab=OUTN}
C {lab_pin.sym} 320 180 0 1 {name=l115 lab=VDD}
T {as M16} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RZP W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 1 {name=l116 lab=an}
C {lab_pin.sym} 500 230 0 1 {name=l117 lab=zp}
C {lab_pin.sym} 480 200 0 0 {name=l118 lab=VSS}
T {0.77 k, zero placed for 65 deg at ss} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=RZN W=2 L=3.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 170 0 1 {name=l119 lab=ap}
C {lab_pin.sym} 700 230 0 1 {name=l120 lab=zn}
C {lab_pin.sym} 680 200 0 0 {name=l121 lab=VSS}
T {as RZP} 720 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 320 0 0 {name=CCP W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 290 0 1 {name=l122 lab=zp}
C {lab_pin.sym} 500 350 0 1 {name=l123 lab=OUTP}
T {1 pF, GBW 190 MHz at ss} 520 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=CCN W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 290 0 1 {name=l124 lab=zn}
C {lab_pin.sym} 700 350 0 1 {name=l125 lab=OUTN}
T {as CCP} 720 320 0 0 0.2 0.2 {}
C {capa.sym} 900 200 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 170 0 1 {name=l126 lab=OUTP}
C {lab_pin.sym} 900 230 0 1 {name=l127 lab=VSS}
C {capa.sym} 1000 200 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 170 0 1 {name=l128 lab=OUTN}
C {lab_pin.sym} 1000 230 0 1 {name=l129 lab=VSS}
C {capa.sym} 900 320 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 290 0 1 {name=l130 lab=an}
C {lab_pin.sym} 900 350 0 1 {name=l131 lab=VSS}
C {capa.sym} 1000 320 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 290 0 1 {name=l132 lab=ap}
C {lab_pin.sym} 1000 350 0 1 {name=l133 lab=VSS}
T {wire estimates} 880 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -50 0 0 {name=M3B L=1 W=64 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -80 0 1 {name=l134 lab=s2}
C {lab_pin.sym} 330 -50 0 0 {name=l135 lab=VBN}
C {lab_pin.sym} 370 -20 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 370 -50 0 1 {name=l137 lab=VSS}
T {as M3, 200 uA on s2} 330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -50 0 0 {name=RDEG W=4 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -80 0 1 {name=l138 lab=s1}
C {lab_pin.sym} -100 -20 0 1 {name=l139 lab=s2}
C {lab_pin.sym} -120 -50 0 0 {name=l140 lab=VSS}
T {0.5 k, 400 uA of tail at 1.9 mS keeps a 128-LSB step linear} -80 -50 0 0 0.2 0.2 {}
C {opin.sym} 1200 -580 0 0 {name=p8 lab=VBN}
T {also biases the cmfb tails} 1100 -560 0 0 0.2 0.2 {}
