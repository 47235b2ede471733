Start-up of the TIA after a supply ramp
.include $ROOT/spice/tia.spice
.param ramp=1e-6

* SUPPLY RAMP AND REFERENCE
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vref ref 0 0.9
Rref ref vcm 20

* TIA WITH MIXER, ARRAY AND OUTPUT LOAD
XT sp sn op on vcm 0 0 vdd 0 tia
Rmixp sp vcm 5k
Cmixp sp vcm 0.5p
Rmixn sn vcm 5k
Cmixn sn vcm 0.5p
* THE ARRAY, AS EXTRACTED, its plates at the common mode
XARR sp sn lsbnp lsbnn
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm 0 cdac_array
RARRP lsbnp vcm 1G  ; the LSB-side nodes' DC point only
RARRN lsbnn vcm 1G
RLP op vcm 20k
RLN on vcm 20k
CLP op 0 2p
CLN on 0 2p

.save v(vdd) v(vcm) v(sp) v(sn) v(op) v(on) v(xt.xota.nrs) i(vdd)
.control
set num_threads=1
tran 2n 25u uic

* SETTLED VALUES AT THE END OF THE RUN
let bias = v(xt.xota.nrs)
let incm = (v(sp)+v(sn))/2
let outcm = (v(op)+v(on))/2
let outdm = v(op)-v(on)
meas tran vfin find v(vdd) at=24.9u
meas tran biasfin find bias at=24.9u
meas tran incmfin find incm at=24.9u
meas tran outcmfin find outcm at=24.9u
meas tran vcmfin find v(vcm) at=24.9u
meas tran outdmfin find outdm at=24.9u
meas tran idd find i(vdd) at=24.9u
let vtop = 0.999*vfin
meas tran tup when v(vdd)=$&vtop rise=1

* LAST EXIT FROM EACH TOLERANCE BAND
* Bias within 1%, common modes and differential output within 5 mV
let early = time lt tup
let ebias = abs(bias/biasfin-1) + early
let eincm = abs(incm-incmfin) + early
let eoutcm = abs(outcm-outcmfin) + early
let eoutdm = abs(outdm-outdmfin) + early
meas tran tbias when ebias=0.01 cross=last
meas tran tincm when eincm=0.005 cross=last
meas tran toutcm when eoutcm=0.005 cross=last
meas tran toutdm when eoutdm=0.005 cross=last
let tlast = max(max(tbias, tincm), max(toutcm, toutdm))
let start_us = (tlast - tup)*1e6

* A run that settles away from the working point never started
let stuck = (abs(outcmfin-0.9) gt 0.2) + (abs(incmfin-0.9) gt 0.2) + (biasfin lt 0.02)
if stuck > 0
  let start_us = 1000
end
let outcm_v = outcmfin
let out_cm_mv = (outcmfin - vcmfin)*1e3
let incm_v = incmfin
let supply_ma = -idd*1e3
print start_us out_cm_mv outcm_v incm_v supply_ma
.endc
.end
