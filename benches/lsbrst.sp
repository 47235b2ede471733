LSBN reset settling, hold drift and switch on-resistance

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

* HOLD
* The reset is closed at the operating point, so LSBN starts on VCM with every node defined, and
* opens at 1 us. The leakage budget of 40 pA holds above 50 C; below it only the devices leak.
Xhold hold_p hold_n vcm rst_hold vdd 0 lsbrst
Xdrv_hold hold_in 0 0 vdd vdd rst_hold sky130_fd_sc_hd__buf_1
Vhold_in hold_in 0 PWL(0 {vdd} 1u {vdd} 1.0002u 0)
Bleak_p hold_p 0 I=temper > 50 ? 40p : 0
Bleak_n vdd hold_n I=temper > 50 ? 40p : 0
Xarray_hold vcm vcm hold_p hold_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array

* SETTLE
* LSBN starts on the rails with the reset open, and the reset closes at 1 us. Between resets LSBN
* can hold any level, so a rail is the worst start. It must come within 0.7 mV of its final level,
* 1/16 LSB on LSBN (an LSB moves LSBN by 0.7 V / 62), which is the trim search's decision step.
Xset set_p set_n vcm rst_set vdd 0 lsbrst
Xdrv_set set_in 0 0 vdd vdd rst_set sky130_fd_sc_hd__buf_1
Vset_in set_in 0 PWL(0 0 1u 0 1.0002u {vdd})
Xarray_set vcm vcm set_p set_n vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 cdac_array
.ic v(set_p)=0 v(set_n)={vdd}

* RESET ON-RESISTANCE, 10 uA through each side
Xon on_p on_n vcm rst_on vdd 0 lsbrst
Xdrv_on high 0 0 vdd vdd rst_on sky130_fd_sc_hd__buf_1
Ion_p on_p 0 10u
Ion_n vcm on_n 10u

* BLEED CHARGE, LSBN held 0.2 V off
Xoff off_p off_n vcm low vdd 0 lsbrst
Voff_p off_p 0 1.1
Voff_n off_n 0 0.7

* SWITCH ON-RESISTANCE, one MSB unit, 10 uA through each leg
Xup_p high low vrefp vcm vrefn bp_up_p vdd 0 refsw3 S=1
Xup_n low high vrefp vcm vrefn bp_up_n vdd 0 refsw3 S=1
Xpark low low vrefp vcm vrefn bp_park vdd 0 refsw3 S=1
Iup_p bp_up_p 0 10u
Iup_n vrefn bp_up_n 10u
Ipark bp_park 0 10u

.control
set num_threads=1

* Newton from the start values only: no gmin or source stepping and no transient operating
* point, so an operating point that does not converge stops the run with an error.
optran 1 0 0 0 1u 0

tran 20p 2u 0 50p
let ron_rst_ohm = max(abs(v(on_p)[0]-v(vcm)[0]), abs(v(on_n)[0]-v(vcm)[0]))/10e-6
let loss_lsb = max(abs(i(Voff_p)[0]), abs(i(Voff_n)[0]))*50e-9/1.4e-15
let ron_vrefp_ohm = abs(v(vrefp)[0]-v(bp_up_p)[0])/10e-6
let ron_vrefn_ohm = abs(v(vrefn)[0]-v(bp_up_n)[0])/10e-6
let ron_park_ohm = abs(v(vcm)[0]-v(bp_park)[0])/10e-6
let edge = vecmin(time + (v(rst_set) lt v(vdd)/2))
let final_p = v(set_p)[length(time)-1]
let final_n = v(set_n)[length(time)-1]
let error = max(abs(v(set_p)-final_p), abs(v(set_n)-final_n))
let settle_ns = 1e9*(vecmax(time*(error gt 0.7e-3)) - edge)

* The first 100 us of hold drift most, before the bleed takes up the leakage and the reset's step.
tran 10n 102u
meas tran hold_p_start find v(hold_p) at=2u
meas tran hold_p_end find v(hold_p) at=102u
meas tran hold_n_start find v(hold_n) at=2u
meas tran hold_n_end find v(hold_n) at=102u
meas tran hold_vcm find v(vcm) at=2u
foreach name ron_rst_ohm settle_ns loss_lsb ron_vrefp_ohm ron_vrefn_ohm ron_park_ohm
  let $name = tran1.$name
end
let drift_mv_per_100us = 1000*max(abs(hold_p_end-hold_p_start), abs(hold_n_end-hold_n_start))
let reset_step_mv = 1000*max(abs(hold_p_start-hold_vcm), abs(hold_n_start-hold_vcm))

print ron_rst_ohm settle_ns drift_mv_per_100us reset_step_mv loss_lsb ron_vrefp_ohm ron_vrefn_ohm ron_park_ohm
.endc
.end
