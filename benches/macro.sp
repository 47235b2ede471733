Hebsplit macro testbench
* The run folder holds the corner and cells (macro_cells.spice), the reset, park, mode, code and
* trim sources with the tone's amplitude and frequency (macro_sources.spice) and the analysis (macro_control.spice).
.include macro_cells.spice
.include macro_sources.spice

* SUPPLIES
* The supply node is not called vdd: on long instance lines ngspice took it for the parameter.
vdd vpwr 0 {vdd}
vss vss 0 0

* REFERENCES THROUGH 20 OHM
vvrefp vrefp_src 0 1.25
rvrefp vrefp_src vrefp 20
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 20
vvrefn vrefn_src 0 0.55
rvrefn vrefn_src vrefn 20

* CLOCK
* 20 MHz with 200 ps edges; the codes change at the falling edges
vclk clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk 50
* The logic's input bridge registers CLK at the first time point past 50%, which can land tens of
* ps late. The marker ramps over the second half of each clock edge from 1 ps past its 50% point,
* and so puts a time point there; it drives nothing but its own resistor.
vclk_mid clk_mid 0 pulse(0 1 25.101n 99p 99p 24.901n 50n)
rclk_mid clk_mid 0 1k

* MIXER
* Tone current per side, 5 cycles in 128 clock periods, with the mixer's source impedance
itonep vcm inp sin(0 {tone_amplitude} {tone_frequency} 0 0 0)
itonen vcm inn sin(0 {-tone_amplitude} {tone_frequency} 0 0 0)
rmixp inp vcm 5k
cmixp inp vcm 0.5p
rmixn inn vcm 5k
cmixn inn vcm 0.5p

* LOAD
cloadp outp 0 2p
cloadn outn 0 2p
rloadp outp vcm 20k
rloadn outn vcm 20k

* MACRO
xdut clk rst_n park trim_mode code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 trim_we
+ trim_addr4 trim_addr3 trim_addr2 trim_addr1 trim_addr0 trim_data5 trim_data4 trim_data3 trim_data2
+ trim_data1 trim_data0 inp inn outp outn vrefp vcm vrefn vpwr vss hebsplit

.include macro_control.spice
.end
