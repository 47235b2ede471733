v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=CMC dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VBN dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {INP} -55 -46 0 0 0.2 0.2 {}
T {INN} -55 -26 0 0 0.2 0.2 {}
T {OUTP} 55 -46 0 1 0.2 0.2 {}
T {OUTN} 55 -26 0 1 0.2 0.2 {}
T {CMC} -55 14 0 0 0.2 0.2 {}
T {VBN} -55 34 0 0 0.2 0.2 {}
T {VDD} 4 -66 0 0 0.2 0.2 {}
T {VSS} 4 52 0 0 0.2 0.2 {}
T {@symname} -30 30 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.2 0.2 {}
