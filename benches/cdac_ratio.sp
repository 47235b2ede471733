Capacitor array alone: one MSB unit against 32 LSBs, each side

* The summing nodes sit at the common mode through 0 V sources that read their current; the LSB-side
* nodes float as in the macro, held only by the run's shunt. Every plate is fed through 50 Ohm:
* the driven ones from an AC source, the others from one held node. At 1 MHz the 50 Ohm x 2 pF of
* the whole LSB bank moves the charge by less than 1e-7.
.option rshunt=1e15

* SUPPLIES
Vcm cm 0 0.9
Vhold hold_src 0 0.9
Rhold hold_src hold 20
Vtp cm top_p 0
Vtn cm top_n 0

* DRIVES: one MSB unit, then the whole LSB bank (31 LSBs), on each side. The N side is driven in
* antiphase, as the macro's codes drive it, so the coupling between the two LSB-side nodes counts as
* it does in use.
Vm msb_src 0 dc 0.9 ac {am}
Vmn msb_srcn 0 dc 0.9 ac {am} 180
Rmp msb_src mp0 50
Rmn msb_srcn mn0 50
Vl lsb_src 0 dc 0.9 ac {al}
Vln lsb_srcn 0 dc 0.9 ac {al} 180
Rl0p lsb_src lp0 50
Rl1p lsb_src lp1 50
Rl2p lsb_src lp2 50
Rl3p lsb_src lp3 50
Rl4p lsb_src lp4 50
Rl0n lsb_srcn ln0 50
Rl1n lsb_srcn ln1 50
Rl2n lsb_srcn ln2 50
Rl3n lsb_srcn ln3 50
Rl4n lsb_srcn ln4 50
.param am=1 al=0

* THE ARRAY: TOP_P TOP_N LSBN_P LSBN_N MSB_P[30:0] MSB_N[30:0] LSB_P[4:0] LSB_N[4:0]
* TRIM_P[5:0] TRIM_N[5:0] DUMB VSS
Xarr top_p top_n lsbn_p lsbn_n
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold mp0
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ hold hold hold hold hold hold hold hold hold hold hold hold hold hold mn0
+ lp4 lp3 lp2 lp1 lp0 ln4 ln3 ln2 ln1 ln0
+ hold hold hold hold hold hold hold hold hold hold hold hold
+ hold 0 cdac_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let imp = mag(i(vtp))
let imn = mag(i(vtn))
alterparam am=0
alterparam al=1
reset
ac lin 1 1meg 1meg
let ilp = mag(i(vtp))
let iln = mag(i(vtn))
let errp = 100 * (ac1.imp / (ilp * 32 / 31) - 1)
let errn = 100 * (ac1.imn / (iln * 32 / 31) - 1)
echo "ratio_err_pct = $&errp"
echo "ratio_err_n_pct = $&errn"
let cmsb = 1e15 * ac1.imp / (2 * 3.14159265 * 1e6)
echo "c_msb_ff = $&cmsb"
quit
.endc
.end
