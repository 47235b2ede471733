Plate switch on-resistance over the switch size S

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

* EACH SIZE, EACH LEG
* The N-side cell takes UP and DN swapped, so the VREFN leg is the P cell with DN high.
* 1 uA per unit of S keeps the drop near 20 mV on every leg.
Xp_t0 high low vrefp vcm vrefn p_t0 vdd 0 refsw3 S=0.125
Ip_t0 p_t0 0 0.125u
Xn_t0 low high vrefp vcm vrefn n_t0 vdd 0 refsw3 S=0.125
In_t0 vrefn n_t0 0.125u
Xc_t0 low low vrefp vcm vrefn c_t0 vdd 0 refsw3 S=0.125
Ic_t0 c_t0 0 0.125u
Xp_t1 high low vrefp vcm vrefn p_t1 vdd 0 refsw3 S=0.25
Ip_t1 p_t1 0 0.25u
Xn_t1 low high vrefp vcm vrefn n_t1 vdd 0 refsw3 S=0.25
In_t1 vrefn n_t1 0.25u
Xc_t1 low low vrefp vcm vrefn c_t1 vdd 0 refsw3 S=0.25
Ic_t1 c_t1 0 0.25u
Xp_t2 high low vrefp vcm vrefn p_t2 vdd 0 refsw3 S=0.5
Ip_t2 p_t2 0 0.5u
Xn_t2 low high vrefp vcm vrefn n_t2 vdd 0 refsw3 S=0.5
In_t2 vrefn n_t2 0.5u
Xc_t2 low low vrefp vcm vrefn c_t2 vdd 0 refsw3 S=0.5
Ic_t2 c_t2 0 0.5u
Xp_s1 high low vrefp vcm vrefn p_s1 vdd 0 refsw3 S=1
Ip_s1 p_s1 0 1u
Xn_s1 low high vrefp vcm vrefn n_s1 vdd 0 refsw3 S=1
In_s1 vrefn n_s1 1u
Xc_s1 low low vrefp vcm vrefn c_s1 vdd 0 refsw3 S=1
Ic_s1 c_s1 0 1u
Xp_s2 high low vrefp vcm vrefn p_s2 vdd 0 refsw3 S=2
Ip_s2 p_s2 0 2u
Xn_s2 low high vrefp vcm vrefn n_s2 vdd 0 refsw3 S=2
In_s2 vrefn n_s2 2u
Xc_s2 low low vrefp vcm vrefn c_s2 vdd 0 refsw3 S=2
Ic_s2 c_s2 0 2u
Xp_s4 high low vrefp vcm vrefn p_s4 vdd 0 refsw3 S=4
Ip_s4 p_s4 0 4u
Xn_s4 low high vrefp vcm vrefn n_s4 vdd 0 refsw3 S=4
In_s4 vrefn n_s4 4u
Xc_s4 low low vrefp vcm vrefn c_s4 vdd 0 refsw3 S=4
Ic_s4 c_s4 0 4u
Xp_s8 high low vrefp vcm vrefn p_s8 vdd 0 refsw3 S=8
Ip_s8 p_s8 0 8u
Xn_s8 low high vrefp vcm vrefn n_s8 vdd 0 refsw3 S=8
In_s8 vrefn n_s8 8u
Xc_s8 low low vrefp vcm vrefn c_s8 vdd 0 refsw3 S=8
Ic_s8 c_s8 0 8u
Xp_s16 high low vrefp vcm vrefn p_s16 vdd 0 refsw3 S=16
Ip_s16 p_s16 0 16u
Xn_s16 low high vrefp vcm vrefn n_s16 vdd 0 refsw3 S=16
In_s16 vrefn n_s16 16u
Xc_s16 low low vrefp vcm vrefn c_s16 vdd 0 refsw3 S=16
Ic_s16 c_s16 0 16u

.control
set num_threads=1
op
let rp_t0 = 0.125*abs(v(vrefp)-v(p_t0))/0.125u
let rn_t0 = 0.125*abs(v(vrefn)-v(n_t0))/0.125u
let rp_t1 = 0.25*abs(v(vrefp)-v(p_t1))/0.25u
let rn_t1 = 0.25*abs(v(vrefn)-v(n_t1))/0.25u
let rp_t2 = 0.5*abs(v(vrefp)-v(p_t2))/0.5u
let rn_t2 = 0.5*abs(v(vrefn)-v(n_t2))/0.5u
let rp_s1 = 1*abs(v(vrefp)-v(p_s1))/1u
let rn_s1 = 1*abs(v(vrefn)-v(n_s1))/1u
let rp_s2 = 2*abs(v(vrefp)-v(p_s2))/2u
let rn_s2 = 2*abs(v(vrefn)-v(n_s2))/2u
let rp_s4 = 4*abs(v(vrefp)-v(p_s4))/4u
let rn_s4 = 4*abs(v(vrefn)-v(n_s4))/4u
let rp_s8 = 8*abs(v(vrefp)-v(p_s8))/8u
let rn_s8 = 8*abs(v(vrefn)-v(n_s8))/8u
let rp_s16 = 16*abs(v(vrefp)-v(p_s16))/16u
let rn_s16 = 16*abs(v(vrefn)-v(n_s16))/16u
compose vp values $&rp_s1 $&rp_s2 $&rp_s4 $&rp_s8 $&rp_s16
compose vn values $&rn_s1 $&rn_s2 $&rn_s4 $&rn_s8 $&rn_s16
compose tp values $&rp_t0 $&rp_t1 $&rp_t2 $&rp_s1
compose tn values $&rn_t0 $&rn_t1 $&rn_t2 $&rn_s1
* R_on x C of one unit C of 64 fF, and the spread over S = 1 to 16 (MSB units and LSB bits)
let ronc_vrefp_ps = rp_s1*64e-15*1e12
let ronc_vrefn_ps = rn_s1*64e-15*1e12
let ron_park_ohm = abs(v(vcm)-v(c_s1))/1u
let spread_p = 100*(maximum(vp)-minimum(vp))/mean(vp)
let spread_n = 100*(maximum(vn)-minimum(vn))/mean(vn)
let ronc_spread_pct = max(spread_p, spread_n)
let trim_spread_p = 100*(maximum(tp)-minimum(tp))/mean(tp)
let trim_spread_n = 100*(maximum(tn)-minimum(tn))/mean(tn)
let trim_ronc_spread_pct = max(trim_spread_p, trim_spread_n)
print ronc_vrefp_ps ronc_vrefn_ps ron_park_ohm ronc_spread_pct trim_ronc_spread_pct
.endc
.end
