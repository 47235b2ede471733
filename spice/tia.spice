* Hebsplit baseband TIA: ota with its cmfb, Rf || Cf per side
.subckt tia INP INN OUTP OUTN VCM RF_OFF CF_RST VDD VSS

* AMPLIFIER
* The summing node INP drives the inverting input, so current into INP pulls OUTP down
XOTA INN INP OUTP OUTN CMC VBN VDD VSS ota
XCMFB OUTP OUTN VCM CMC VBN VDD VSS cmfb

* FEEDBACK
XRFP RFENDP OUTP VSS sky130_fd_pr__res_high_po W=2 L=14.15 mult=1 m=1 ; 2.5 k at tt
XRFN RFENDN OUTN VSS sky130_fd_pr__res_high_po W=2 L=14.15 mult=1 m=1 ; 2.5 k at tt
XCFP INP OUTP sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1 ; 1.2 pF, Rf x Cf 3 ns at tt
XCFN INN OUTN sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1 ; 1.2 pF, Rf x Cf 3 ns at tt

* TRIM MODE SWITCHES
* Rf's switch conducts in normal mode and adds about 55 Ohm at tt, 100 Ohm at ss, to each Rf.
XSWP INP RFENDP OUTP RF_OFF CF_RST VDD VSS fbsw
XSWN INN RFENDN OUTN RF_OFF CF_RST VDD VSS fbsw

.ends
