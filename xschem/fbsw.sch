v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF SWITCH} 0 -420 0 0 0.4 0.4 {}
T {CF RESET} 400 -420 0 0 0.4 0.4 {}
T {GATE INVERTERS} 800 -420 0 0 0.4 0.4 {}
T {Rf is switched at its summing-node end, where the gate sees almost no swing, so R_on stays flat and adds
about 2 to 4% to Rf in normal mode. The reset gate is off in normal mode and loads the summing node with its junctions.} 0 150 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=SUM}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=RFEND}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=RF_OFF}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=CF_RST}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=MP1 L=0.35 W=240 model=pfet_01v8_lvt nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {with MN1 about 100 Ohm at ss, -40 C, 1.62 V (3.6% of Rf): half the size that 2% needs, whose gate area cost 8 ns of settling at ss} 40 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -360 0 1 {name=l1 lab=SUM}
C {lab_pin.sym} -20 -330 0 0 {name=l2 lab=RF_OFF}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=RFEND}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MN1 L=0.35 W=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {small, passes little at VCM, helps at ff} 40 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=SUM}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=rf_on}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=RFEND}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -330 0 0 {name=MP2 L=0.35 W=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {2.2 kOhm at ss resets Cf in a few ns, small charge kick} 440 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -360 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -330 0 0 {name=l10 lab=cf_rst_b}
C {lab_pin.sym} 420 -300 0 1 {name=l11 lab=SUM}
C {lab_pin.sym} 420 -330 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -180 0 0 {name=MN2 L=0.35 W=8 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP2} 440 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=CF_RST}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=SUM}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -330 0 0 {name=MP3 L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {static in a mode, slow edges are fine} 840 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -360 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -330 0 0 {name=l18 lab=RF_OFF}
C {lab_pin.sym} 820 -300 0 1 {name=l19 lab=rf_on}
C {lab_pin.sym} 820 -330 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -180 0 0 {name=MN3 L=0.15 W=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP3} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -210 0 1 {name=l21 lab=rf_on}
C {lab_pin.sym} 780 -180 0 0 {name=l22 lab=RF_OFF}
C {lab_pin.sym} 820 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -180 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -330 0 0 {name=MP4 L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {drives 8 um of gate within 0.1 ns} 1140 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -360 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1080 -330 0 0 {name=l26 lab=CF_RST}
C {lab_pin.sym} 1120 -300 0 1 {name=l27 lab=cf_rst_b}
C {lab_pin.sym} 1120 -330 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MN4 L=0.15 W=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 1140 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -210 0 1 {name=l29 lab=cf_rst_b}
C {lab_pin.sym} 1080 -180 0 0 {name=l30 lab=CF_RST}
C {lab_pin.sym} 1120 -150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -180 0 1 {name=l32 lab=VSS}
