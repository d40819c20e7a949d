check_bias: bias_dist with its legs into the core's mirror devices, reference and base biases on
.param tail_drain=0.35 follower_drain=1.85 tail_units=20 follower_units=23 base_upper=10u base_lower=10u
.param follower_w=80u follower_l=0.5u follower_ng=8
.param tail_edge=5n

Vcc vcc 0 {vdd}
Vref en_ref 0 {vdd}
Vbase en_base 0 {vdd}
Vtail en_tail 0 dc {vdd} pwl(0 0 {tail_edge} 0 {tail_edge+0.2n} {vdd})
Xbias en_ref en_base en_tail vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.3 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1

* the core's tail and one follower mirror, drains at their operating point
Vtd td 0 {tail_drain}
XMT td vgt 0 0 sg13_hv_nmos w=160u l=1u ng=16 m={tail_units}
Vfd fd 0 {follower_drain}
XMF fd vgf 0 0 sg13_hv_nmos w={follower_w} l={follower_l} ng={follower_ng} m={follower_units}
XMF2 fd vgf 0 0 sg13_hv_nmos w={follower_w} l={follower_l} ng={follower_ng} m={follower_units}

* base currents of the quads
Iqu loq 0 {base_upper}
Iql loi 0 {base_lower}

.control
op
let reference_ua = @n.xbias.xmn1.nsg13_hv_nmos[ids]*1e6
let tail_ma = -i(vtd)*1e3
let follower_ma = -i(vfd)*0.5e3
let lna_ua = -i(vlna0)*1e6
let vrfb_v = v(vrfb)
let loq_v = v(loq)
let loi_v = v(loi)
let mp1_margin_v = v(vcc)-v(xbias.nb)-@n.xbias.xmp1.nsg13_hv_pmos[vdss]
let mn2_margin_v = v(xbias.pg)-v(xbias.na)-@n.xbias.xmn2.nsg13_hv_nmos[vdss]
let final_a = -i(vtd)
set final_tail = "$&final_a"
print reference_ua tail_ma follower_ma lna_ua vrfb_v loq_v loi_v mp1_margin_v mn2_margin_v
tran 10p 40n 0 10p
let itail = -i(vtd)
let final = itail*0+$final_tail
set wr_singlescale
set wr_vecnames
wrdata check_bias.data en_tail itail final
.endc
