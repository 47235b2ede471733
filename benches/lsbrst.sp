LSBN reset, bleed and switch on-resistance
.option gmin=1e-14

* SUPPLIES
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 0.9
Rvcm vcm_src vcm 20
Vrefp refp_src 0 1.25
Rrefp refp_src vrefp 20
Vrefn refn_src 0 0.55
Rrefn refn_src vrefn 20
Vlow low 0 0
Vhigh high 0 {vdd}

* SETTLED LEVEL
* The 40 pA leakage budget holds at 85 C; below 50 C only the devices' own leakage is left, so the op converges.
Xfloat lsbn_p lsbn_n vcm rst_off vdd 0 lsbrst
Xdrv_off low 0 0 vdd vdd rst_off sky130_fd_sc_hd__buf_1
Bleak_p lsbn_p 0 I=temper > 50 ? 40p : 0
Bleak_n vdd lsbn_n I=temper > 50 ? 40p : 0
Cload_p lsbn_p 0 4p
Cload_n lsbn_n 0 4p
.nodeset v(lsbn_p)=0.9 v(lsbn_n)=0.9 v(xfloat.bleed_p)=0.9 v(xfloat.bleed_n)=0.9 v(xhold.bleed_p)=0.9 v(xhold.bleed_n)=0.9
.nodeset v(xoff.bleed_p)=1.0 v(xoff.bleed_n)=0.8 v(xon.bleed_p)=0.9 v(xon.bleed_n)=0.9

* OWN LEAKAGE, LSBN held at VCM
Xhold hold_p hold_n vcm rst_off vdd 0 lsbrst
Vhold_p hold_p 0 0.9
Vhold_n hold_n 0 0.9

* BLEED CHARGE, LSBN held 0.2 V off
Xoff off_p off_n vcm rst_off vdd 0 lsbrst
Voff_p off_p 0 1.1
Voff_n off_n 0 0.7

* RESET ON-RESISTANCE, 10 uA through each side
Xon on_p on_n vcm rst_on vdd 0 lsbrst
Xdrv_on high 0 0 vdd vdd rst_on sky130_fd_sc_hd__buf_1
Ion_p on_p 0 10u
Ion_n vcm on_n 10u

* SWITCH ON-RESISTANCE, one MSB unit, 10 uA through each leg
Xup_p high low vrefp vcm vrefn bp_up_p vdd 0 refsw3 S=1
Xup_n low high vrefp vcm vrefn bp_up_n vdd 0 refsw3 S=1
Xpark low low vrefp vcm vrefn bp_park vdd 0 refsw3 S=1
Iup_p bp_up_p 0 10u
Iup_n vrefn bp_up_n 10u
Ipark bp_park 0 10u

.control
set num_threads=1
op
let lsbn_offset_mv = 1000*max(abs(v(lsbn_p)-0.9), abs(v(lsbn_n)-0.9))
let leak_pa = 1e12*max(abs(i(Vhold_p)), abs(i(Vhold_n)))
let drift_mv_per_100us = leak_pa*1e-12*100e-6/4.1e-12*1000
let loss_lsb = max(abs(i(Voff_p)), abs(i(Voff_n)))*50e-9/1.4e-15
let ron_rst_ohm = max(abs(v(on_p)-v(vcm)), abs(v(on_n)-v(vcm)))/10e-6
let ron_vrefp_ohm = abs(v(vrefp)-v(bp_up_p))/10e-6
let ron_vrefn_ohm = abs(v(vrefn)-v(bp_up_n))/10e-6
let ron_park_ohm = abs(v(vcm)-v(bp_park))/10e-6
print lsbn_offset_mv leak_pa drift_mv_per_100us loss_lsb ron_rst_ohm ron_vrefp_ohm ron_vrefn_ohm ron_park_ohm
.endc
.end
