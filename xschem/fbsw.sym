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
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SUM dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RFEND dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RF_OFF dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CF_RST dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {SUM} -55 -45 0 0 0.15 0.15 {}
T {RFEND} -55 -25 0 0 0.15 0.15 {}
T {RF_OFF} -55 15 0 0 0.15 0.15 {}
T {CF_RST} -55 35 0 0 0.15 0.15 {}
T {OUT} 30 -5 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 5 0 0 0.2 0.2 {}
