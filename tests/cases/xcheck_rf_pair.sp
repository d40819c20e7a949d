xcheck_rf_pair: the core's RF pair with its blocking capacitors, base feeds, degeneration and tail
* collectors held at the quad emitters' operating point, as with both quads held static; a 1 V
* differential open-circuit source of 100 ohm
Vcc vcc 0 {vdd}
* bias block with every enable high, its spare legs into the LNA's mirror inputs
Xbias vcc vcc vcc vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.3 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180
Rsp sp rfp 50
Rsn sn rfn 50
XCRP rfp bp cap_cmim w={block_w} l={block_l} m=1
XCRN rfn bn cap_cmim w={block_w} l={block_l} m=1
XRBP vrfb bp 0 rppd w={feed_w} l={feed_l} m=1 b=0
XRBN vrfb bn 0 rppd w={feed_w} l={feed_l} m=1 b=0
Vc1 c1 0 {collector_v}
Vc2 c2 0 {collector_v}
XQRP c1 bp e1 0 npn13G2 Nx={rf_nx}
XQRN c2 bn e2 0 npn13G2 Nx={rf_nx}
XREP e1 tail 0 rppd w={re_w} l={re_l} m=1 b=0
XREN e2 tail 0 rppd w={re_w} l={re_l} m=1 b=0
XMT tail vgt 0 0 sg13_hv_nmos w={mt_w} l={mt_l} ng={mt_ng} m={mt_m}
.ac lin {rf_points} {rf_start} {rf_stop}
.control
run
let rf_current = i(vc1)-i(vc2)
let rf_current_ma = vecmax(abs(rf_current))*1e3
print rf_current_ma
set wr_singlescale
set wr_vecnames
wrdata rf_pair.data rf_current
.endc
