v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AVERAGING} 0 -700 0 0 0.4 0.4 {}
T {DEGENERATED PAIR AND CMC DIODE} 0 -350 0 0 0.4 0.4 {}
T {COMMON-MODE CATCH} 800 -350 0 0 0.4 0.4 {}
T {CMC rises when the outputs sit below VCM} 800 -560 0 0 0.3 0.3 {}
C {ipin.sym} 800 -700 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 800 -670 0 0 {name=p2 lab=OUTN}
C {ipin.sym} 800 -640 0 0 {name=p3 lab=VCM}
C {ipin.sym} 800 -610 0 0 {name=p7 lab=VBN}
C {opin.sym} 1000 -700 0 0 {name=p4 lab=CMC}
C {iopin.sym} 1000 -670 0 0 {name=p5 lab=VDD}
C {iopin.sym} 1000 -640 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -550 0 0 {name=RA W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -580 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 100 -520 0 1 {name=l2 lab=avg}
C {lab_pin.sym} 80 -550 0 0 {name=l3 lab=VSS}
T {40 k, light load beside Rf} 120 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -550 0 0 {name=RB W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -580 0 1 {name=l4 lab=OUTN}
C {lab_pin.sym} 300 -520 0 1 {name=l5 lab=avg}
C {lab_pin.sym} 280 -550 0 0 {name=l6 lab=VSS}
T {as RA} 320 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -550 0 0 {name=CA W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 -580 0 1 {name=l7 lab=avg}
C {lab_pin.sym} 500 -520 0 1 {name=l8 lab=OUTP}
T {0.2 pF bypass against the MC3 gate} 520 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -550 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 650 -580 0 1 {name=l9 lab=avg}
C {lab_pin.sym} 650 -520 0 1 {name=l10 lab=OUTN}
T {as CA} 670 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MC1 L=1 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l18 lab=sa}
C {lab_pin.sym} 280 -100 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 320 -70 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l21 lab=VSS}
T {3x the ota's MB1, 75 uA} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MC2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l22 lab=sb}
C {lab_pin.sym} 480 -100 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l25 lab=VSS}
T {as the ota's MB1, 25 uA, a quarter of the CMC sink at balance} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RD W=1 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -280 0 1 {name=l26 lab=sa}
C {lab_pin.sym} 400 -220 0 1 {name=l27 lab=sb}
C {lab_pin.sym} 380 -250 0 0 {name=l28 lab=VSS}
T {1.7 k, loop gain for 30 mV against 50 deg of margin} 420 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 0 {name=MC3 L=0.5 W=48 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l30 lab=avg}
C {lab_pin.sym} 320 -370 0 1 {name=l31 lab=sa}
C {lab_pin.sym} 320 -400 0 1 {name=l32 lab=VSS}
T {3x MC4 for the 3:1 tail split} 340 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -400 0 0 {name=MC4 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l33 lab=dm}
C {lab_pin.sym} 480 -400 0 0 {name=l34 lab=VCM}
C {lab_pin.sym} 520 -370 0 1 {name=l35 lab=sb}
C {lab_pin.sym} 520 -400 0 1 {name=l36 lab=VSS}
T {lvt for headroom at 0.9 V} 540 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=MC5 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 -250 0 0 {name=l38 lab=dm}
C {lab_pin.sym} 620 -220 0 1 {name=l39 lab=dm}
C {lab_pin.sym} 620 -250 0 1 {name=l40 lab=VDD}
T {small, pole above 400 MHz} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MC6 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=dm}
C {lab_pin.sym} 620 -70 0 1 {name=l43 lab=CMC}
C {lab_pin.sym} 620 -100 0 1 {name=l44 lab=VDD}
T {1:1 with MC5} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MC7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l45 lab=CMC}
C {lab_pin.sym} 680 50 0 0 {name=l46 lab=CMC}
C {lab_pin.sym} 720 80 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 720 50 0 1 {name=l48 lab=VSS}
T {a quarter of each ota CMC sink} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -250 0 0 {name=MC8 L=0.5 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l49 lab=VCM}
C {lab_pin.sym} 880 -250 0 0 {name=l50 lab=avg}
C {lab_pin.sym} 920 -220 0 1 {name=l51 lab=kick}
C {lab_pin.sym} 920 -250 0 1 {name=l52 lab=VCM}
T {wide, so it turns on at ss and -40 C} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MC9 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l53 lab=kick}
C {lab_pin.sym} 880 -100 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l56 lab=VSS}
T {weak pull-down} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=MC10 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l57 lab=dm}
C {lab_pin.sym} 1080 -100 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 1120 -70 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l60 lab=VSS}
T {wide, so CMC beats the folded PMOS at ss and -40 C} 1060 -60 0 0 0.2 0.2 {}
T {MC8 to MC10 end the latch with both outputs low at start-up.
MC9 stays at W=1: a 0.42 um wide device stalled the operating point at ss.} 800 150 0 0 0.25 0.25 {}
