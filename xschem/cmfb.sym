v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=OUTP dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=OUTN dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VCM dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=CMC dir=out}
B 5 -82.5 27.5 -77.5 32.5 {name=VBN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {OUTP} -55 -36 0 0 0.2 0.2 {}
T {OUTN} -55 -16 0 0 0.2 0.2 {}
T {VCM} -55 4 0 0 0.2 0.2 {}
T {VBN} -55 24 0 0 0.2 0.2 {}
T {CMC} 55 -36 0 1 0.2 0.2 {}
T {VDD} 4 -56 0 0 0.2 0.2 {}
T {VSS} 4 42 0 0 0.2 0.2 {}
T {@symname} -30 25 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
