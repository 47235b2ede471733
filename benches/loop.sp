Loop gain of the TIA with its feedback network
.param cload=2p rload=20k  ; external load limit per output
* The model's benches hold this to their own tone and stop on any other.
.csparam tone_frequency=781.25k

* SUPPLY
Vdd vdd 0 {vdd}

* FEEDBACK NETWORK AND MIXER PER SIDE
.subckt feedback sum out vdd
XRF rfend out 0 sky130_fd_pr__res_high_po W=2 L=14.15 mult=1 m=1
XSW sum rfend out 0 0 vdd 0 fbsw  ; trim-mode switches, in normal mode
XCF sum out sky130_fd_pr__cap_mim_m3_1 W=24.35 L=24.35 MF=1 m=1
.ends

.subckt side sum out vcm vdd
XFB sum out vdd feedback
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

* TIAN PROBE
* Voltage injection in one run, current injection in the next, on the same circuit
XP np nn op on vdd loop
Vpp np op dc 0 ac 0.5
Vpn nn on dc 0 ac 0.5 180
Ipp 0 np dc 0 ac 0
Ipn 0 nn dc 0 ac 0 180

* AMPLIFIER GAIN INTO RF
* Summing nodes held at AC ground; the inductors keep the DC point
Vrefb refb 0 0.9
Rrefb refb vcm 20
XOTAB gbp gbn obp obn cmcb vbnb vdd 0 ota
XCMFBB obp obn vcm cmcb vbnb vdd 0 cmfb
XSBP sbn obp vcm vdd side
XSBN sbp obn vcm vdd side
Cgp sbp vcm 1
Cgn sbn vcm 1
Lgp gbp sbp 1G
Lgn gbn sbn 1G
Cdp gbp drvp 1
Cdn gbn drvn 1
Vdp drvp 0 dc 0 ac 0.5
Vdn drvn 0 dc 0 ac 0.5 180
RLBP obp vcm {rload}
RLBN obn vcm {rload}
CLBP obp 0 {cload}
CLBN obn 0 {cload}

* SUMMING NODE AND FEEDBACK AT THE TONE
* The array and a feedback network per side, their summing-node ends driven and their output
* ends held, give the node's own admittance; the amplifier's inputs add the current that the
* copy above draws from its drive. A lone network beside them, driven at its output end, gives Rf
* and Cf as the current that reaches its held summing-node end. Driven the other way round it
* reads 0.11% less Rf at ss: the Rf switch, biased a few mV off zero, is not reciprocal.
Vrefs refs 0 0.9
Rrefs refs vcms 20
XFSP sp osp vdd feedback
XFSN sn osn vdd feedback
XARRS sp sn lsbsp lsbsn
+ vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms
+ vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms
+ vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms
+ vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms
+ vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms vcms
+ vcms vcms vcms vcms vcms 0 cdac_array
RARRSP lsbsp vcms 1G
RARRSN lsbsn vcms 1G
Vsp sp vcms dc 0 ac 0
Vsn sn vcms dc 0 ac 0 180
Vop osp vcms dc 0
Von osn vcms dc 0
XFALONE fsum fout vdd feedback
Vfs fsum vcms dc 0
Vfo fout vcms dc 0 ac 0

* Both copies start from the working point. Without it the operating point at ss falls back
* to a transient search, which can leave the amplifier in its start-up latch.
.nodeset v(np)=0.9 v(nn)=0.9 v(op)=0.9 v(on)=0.9 v(xp.gp)=0.9 v(xp.gn)=0.9
.nodeset v(obp)=0.9 v(obn)=0.9 v(gbp)=0.9 v(gbn)=0.9 v(sbp)=0.9 v(sbn)=0.9

.control
set num_threads=1

* OUTPUT COMMON MODE AGAINST VCM
op
let out_cm_mv = ((v(np)+v(nn))/2 - v(xp.vcm))*1e3
set outcm = "$&out_cm_mv"
let sum_dc = (v(xp.gn)+v(xp.gp))/2 - v(xp.vcm)
let out_dc = (v(np)+v(nn))/2 - v(xp.vcm)
set sumdc = "$&sum_dc"
set outdc = "$&out_dc"
let load_r = @rlbp[resistance]
let load_c = @clbp[capacitance]
set loadr = "$&load_r"
set loadc = "$&load_c"
setplot const

let k = 0
while k < 2

  * second pass without the external load
  if k = 1
    alter @r.xp.rlp[resistance]=1e12
    alter @r.xp.rln[resistance]=1e12
    alter @c.xp.clp[capacitance]=1e-18
    alter @c.xp.cln[capacitance]=1e-18
    alter @rlbp[resistance]=1e12
    alter @rlbn[resistance]=1e12
    alter @clbp[capacitance]=1e-18
    alter @clbn[capacitance]=1e-18
  end

  * voltage injection, and the amplifier gain into Rf
  alter @vpp[acmag]=0.5
  alter @vpn[acmag]=0.5
  alter @ipp[acmag]=0
  alter @ipn[acmag]=0
  ac dec 20 1e3 1e10
  let tv = -(v(op)-v(on))/(v(np)-v(nn))
  let ampdb = db((v(obp)-v(obn))/(v(gbp)-v(gbn)))
  meas ac a0 find ampdb at=1e3
  meas ac fu when ampdb=0 fall=1
  let fuk = fu/1e6
  * gain-bandwidth of the dominant pole alone: |A| f at 1 MHz, where the gain falls at 20 dB a
  * decade; the unity-gain frequency sits 15% higher, lifted by the compensation's zero
  meas ac a1m find ampdb at=1e6
  let gbdk = 10^(a1m/20)

  * current injection
  alter @vpp[acmag]=0
  alter @vpn[acmag]=0
  alter @ipp[acmag]=0.5
  alter @ipn[acmag]=0.5
  ac dec 20 1e3 1e10
  let io = -(i(vpp)-i(vpn))
  let ti = -io/(io+1)
  if k = 0
    let tvi = ac1.tv
    let a0k = ac1.a0
    let fuk2 = ac1.fuk
    let gbdk2 = ac1.gbdk
  else
    let tvi = ac3.tv
    let a0k = ac3.a0
    let fuk2 = ac3.fuk
    let gbdk2 = ac3.gbdk
  end
  let tloop = (tvi*ti-1)/(tvi+ti+2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  meas ac ph0 find tph at=1e3
  let pmk = 180 + phc - 360*floor(ph0/360+0.5)
  let fck = fc/1e6
  if k = 0
    wrdata loop_gain.txt tdb tph
    set pm0 = "$&pmk"
    set a00 = "$&a0k"
    set fu0 = "$&fuk2"
    set gd0 = "$&gbdk2"
    set fc0 = "$&fck"
  else
    set pm1 = "$&pmk"
    set a01 = "$&a0k"
    set fu1 = "$&fuk2"
    set gd1 = "$&gbdk2"
    set fc1 = "$&fck"
  end
  let k = k + 1
end

* NODE ADMITTANCES AT THE TONE, per side for 1 V differential
* With the external load back on the amplifier copy, whose inputs swing against its gain as they
* do in the closed loop. The networks sit where the closed loop holds their ends: the Rf switch's
* on-resistance at ss moves by 0.2% with the 7 mV that the summing nodes sit below VCM.
alter @rlbp[resistance]=$loadr
alter @rlbn[resistance]=$loadr
alter @clbp[capacitance]=$loadc
alter @clbn[capacitance]=$loadc
alter @vsp[dc]=$sumdc
alter @vsn[dc]=$sumdc
alter @vop[dc]=$outdc
alter @von[dc]=$outdc
alter @vfs[dc]=$sumdc
alter @vfo[dc]=$outdc
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
alter @vfo[acmag]=1
ac lin 1 $&tone_frequency $&tone_frequency
let node = -(i(vsp)-i(vsn)) - (i(vdp)-i(vdn))
let net = i(vfs)
let omega = 2*pi*real(frequency)
let rf_ohm = 1/real(net)
let cf_pf = imag(net)/omega*1e12
let csum_pf = imag(node-net)/omega*1e12
let gsum_us = real(node-net)*1e6

let dc_gain_maxload_db = $a00
let dc_gain_noload_db = $a01
let pm_maxload_deg = $pm0
let pm_noload_deg = $pm1
let gbw_maxload_mhz = $fu0
let gbw_noload_mhz = $fu1
let gbw_dominant_maxload_mhz = $gd0
let gbw_dominant_noload_mhz = $gd1
let loop_ugf_maxload_mhz = $fc0
let loop_ugf_noload_mhz = $fc1
let dc_gain_db = min(dc_gain_maxload_db, dc_gain_noload_db)
let pm_deg = min(pm_maxload_deg, pm_noload_deg)
let gbw_mhz = min(gbw_maxload_mhz, gbw_noload_mhz)
let out_cm_mv = $outcm


print dc_gain_db pm_deg gbw_mhz out_cm_mv
print rf_ohm cf_pf csum_pf gsum_us gbw_dominant_maxload_mhz gbw_dominant_noload_mhz
print dc_gain_maxload_db dc_gain_noload_db pm_maxload_deg pm_noload_deg gbw_maxload_mhz gbw_noload_mhz loop_ugf_maxload_mhz loop_ugf_noload_mhz
.endc
.end
