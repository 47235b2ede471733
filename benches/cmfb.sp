Common-mode loop gain of the TIA
.param cload=2p rload=20k  ; external load limit per output

* SUPPLY
Vdd vdd 0 {vdd}

* FEEDBACK NETWORK AND MIXER PER SIDE
.subckt side sum out vcm vdd
XRF rfend out 0 sky130_fd_pr__res_high_po W=2 L=14.15 mult=1 m=1
XSW sum rfend out 0 0 vdd 0 fbsw  ; trim-mode switches, in normal mode
XCF sum out sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1
Rmix sum vcm 5k
Cmix sum vcm 0.5p
.ends

* LOOP BROKEN AT THE AMPLIFIER OUTPUTS
.subckt loop np nn op on vdd
Vref ref 0 0.9
Rref ref vcm 20
XOTA gp gn op on cmc vbn vdd 0 ota
XCMFB np nn vcm cmc vbn vdd 0 cmfb
XSP gn np vcm vdd side
XSN gp nn vcm vdd side
* THE ARRAY, AS EXTRACTED: every plate at the common mode, as when the codes hold
XARR gn gp lsbnp lsbnn
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm 0 cdac_array
RARRP lsbnp vcm 1G  ; the LSB-side nodes' DC point only
RARRN lsbnn vcm 1G
RLP np vcm {rload}
RLN nn vcm {rload}
CLP np 0 {cload}
CLN nn 0 {cload}
.ends

* TIAN PROBE, COMMON MODE
* Voltage injection in one run, current injection in the next, on the same circuit
XP np nn op on vdd loop
Vpp np op dc 0 ac 0.5
Vpn nn on dc 0 ac 0.5
Ipp 0 np dc 0 ac 0
Ipn 0 nn dc 0 ac 0

.control
set num_threads=1

* OUTPUT COMMON MODE AGAINST VCM
op
let out_cm_mv = ((v(np)+v(nn))/2 - v(xp.vcm))*1e3
set outcm = "$&out_cm_mv"
setplot const

let k = 0
while k < 2

  * second pass without the external load
  if k = 1
    alter @r.xp.rlp[resistance]=1e12
    alter @r.xp.rln[resistance]=1e12
    alter @c.xp.clp[capacitance]=1e-18
    alter @c.xp.cln[capacitance]=1e-18
  end

  * voltage injection
  alter @vpp[acmag]=0.5
  alter @vpn[acmag]=0.5
  alter @ipp[acmag]=0
  alter @ipn[acmag]=0
  ac dec 20 1e3 1e10
  let tv = -(v(op)+v(on))/(v(np)+v(nn))

  * current injection
  alter @vpp[acmag]=0
  alter @vpn[acmag]=0
  alter @ipp[acmag]=0.5
  alter @ipn[acmag]=0.5
  ac dec 20 1e3 1e10
  let io = -(i(vpp)+i(vpn))
  let ti = -io/(io+1)
  if k = 0
    let tvi = ac1.tv
  else
    let tvi = ac3.tv
  end
  let tloop = (tvi*ti-1)/(tvi+ti+2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  meas ac ph0 find tph at=1e3
  meas ac t0 find tdb at=1e3
  let pmk = 180 + phc - 360*floor(ph0/360+0.5)
  let fck = fc/1e6
  if k = 0
    set pm0 = "$&pmk"
    set fc0 = "$&fck"
    set t00 = "$&t0"
  else
    set pm1 = "$&pmk"
    set fc1 = "$&fck"
    set t01 = "$&t0"
  end
  let k = k + 1
end

let pm_maxload_deg = $pm0
let pm_noload_deg = $pm1
let ugf_maxload_mhz = $fc0
let ugf_noload_mhz = $fc1
let dc_loop_gain_db = min($t00, $t01)
let pm_deg = min(pm_maxload_deg, pm_noload_deg)
let out_cm_mv = $outcm
print pm_deg out_cm_mv
print pm_maxload_deg pm_noload_deg ugf_maxload_mhz ugf_noload_mhz dc_loop_gain_db
.endc
.end
