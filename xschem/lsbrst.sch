v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET SWITCHES} 0 -420 0 0 0.4 0.4 {}
T {BLEED TO VCM} 700 -420 0 0 0.4 0.4 {}
T {Each bleed is two PMOS at zero gate drive with gate and well on the middle node. Near VCM it is about
25 MOhm at ff and 85 C, so 40 pA of leakage holds LSBN 1 mV off VCM. At 0.2 V off it carries about 3 nA,
which moves 5 aC (0.004 LSB) onto TOP through the bridge in one clock period.} 700 -120 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=LSBN_P}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=LSBN_N}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=RST}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN1 L=0.35 W=9 model=nfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {lvt, W = 9 with MP1 at 16: 1.35 kOhm at ss settles a rail on 4 pF to 0.7 mV in one 50 ns park} 40 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=LSBN_P}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=MP1 L=0.35 W=16 model=pfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {W = 16 against MN1's 9, so the two channel charges cancel on LSBN at 1.98 V} 40 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -380 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=rst_b}
C {lab_pin.sym} 20 -320 0 1 {name=l7 lab=LSBN_P}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MN2 L=0.35 W=9 model=nfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN1} 340 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=LSBN_N}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=MP2 L=0.35 W=16 model=pfet_01v8_lvt nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN1} 340 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -380 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 280 -350 0 0 {name=l14 lab=rst_b}
C {lab_pin.sym} 320 -320 0 1 {name=l15 lab=LSBN_N}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP3 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {small, reset is slow} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -50 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 20 -20 0 1 {name=l19 lab=rst_b}
C {lab_pin.sym} 20 -50 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=rst_b}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=MP4 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {16 in parallel take up 40 pA at 85 C within about 100 us; long L sets the saturated current} 740 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -380 0 1 {name=l25 lab=LSBN_P}
C {lab_pin.sym} 680 -350 0 0 {name=l26 lab=bleed_p}
C {lab_pin.sym} 720 -320 0 1 {name=l27 lab=bleed_p}
C {lab_pin.sym} 720 -350 0 1 {name=l28 lab=bleed_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MP5 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 740 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=bleed_p}
C {lab_pin.sym} 720 -170 0 1 {name=l31 lab=bleed_p}
C {lab_pin.sym} 720 -200 0 1 {name=l32 lab=bleed_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=MP6 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 1040 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -380 0 1 {name=l33 lab=LSBN_N}
C {lab_pin.sym} 980 -350 0 0 {name=l34 lab=bleed_n}
C {lab_pin.sym} 1020 -320 0 1 {name=l35 lab=bleed_n}
C {lab_pin.sym} 1020 -350 0 1 {name=l36 lab=bleed_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MP7 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 1040 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=bleed_n}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=bleed_n}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=bleed_n}
T {LATE RESET} 0 180 0 0 0.4 0.4 {}
T {A small gate stays closed for about 80 ns after the main one opens and takes its channel charge
back to VCM, then opens with an eighth of the charge, so the step left on LSBN stays within 0.2 mV
from 1.62 to 1.98 V.} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MP10 L=0.15 W=0.42 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {closes the late gate within a few ns} 40 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 320 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l42 lab=rst_b}
C {lab_pin.sym} 20 380 0 1 {name=l43 lab=late}
C {lab_pin.sym} 20 350 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN10 L=14 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {long L, weak: sets the opening delay with MN11} 40 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=late}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=rst_b}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MN11 L=6 W=6 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {gate capacitor, about 0.3 pF} 340 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l50 lab=late}
C {lab_pin.sym} 320 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=MP12 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {squares up the slow ramp} 640 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 320 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 580 350 0 0 {name=l54 lab=late}
C {lab_pin.sym} 620 380 0 1 {name=l55 lab=late_b}
C {lab_pin.sym} 620 350 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MN12 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum} 640 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 470 0 1 {name=l57 lab=late_b}
C {lab_pin.sym} 580 500 0 0 {name=l58 lab=late}
C {lab_pin.sym} 620 530 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 350 0 0 {name=MP13 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP12} 940 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 320 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 880 350 0 0 {name=l62 lab=late_b}
C {lab_pin.sym} 920 380 0 1 {name=l63 lab=late_n}
C {lab_pin.sym} 920 350 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN13 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum} 940 460 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 470 0 1 {name=l65 lab=late_n}
C {lab_pin.sym} 880 500 0 0 {name=l66 lab=late_b}
C {lab_pin.sym} 920 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=MP14 L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {1/8 of MP1: residual step 1/8 of the main one} 40 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 1 {name=l69 lab=VCM}
C {lab_pin.sym} -20 700 0 0 {name=l70 lab=late_b}
C {lab_pin.sym} 20 730 0 1 {name=l71 lab=LSBN_P}
C {lab_pin.sym} 20 700 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MN14 L=0.35 W=1.12 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {1/8 of MN1} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l73 lab=LSBN_P}
C {lab_pin.sym} -20 850 0 0 {name=l74 lab=late_n}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=VCM}
C {lab_pin.sym} 20 850 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=MP15 L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP14} 340 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 670 0 1 {name=l77 lab=VCM}
C {lab_pin.sym} 280 700 0 0 {name=l78 lab=late_b}
C {lab_pin.sym} 320 730 0 1 {name=l79 lab=LSBN_N}
C {lab_pin.sym} 320 700 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 850 0 0 {name=MN15 L=0.35 W=1.12 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN14} 340 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 820 0 1 {name=l81 lab=LSBN_N}
C {lab_pin.sym} 280 850 0 0 {name=l82 lab=late_n}
C {lab_pin.sym} 320 880 0 1 {name=l83 lab=VCM}
C {lab_pin.sym} 320 850 0 1 {name=l84 lab=VSS}
