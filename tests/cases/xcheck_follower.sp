xcheck_follower: one IF follower of the core with its current leg, into its AC-coupled 50 ohm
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
Vb b 0 dc {base_v} ac 1
Vc c 0 {collector_v}
XQF c b out 0 npn13G2 Nx={follower_nx}
XMF out vgf 0 0 sg13_hv_nmos w={mf_w} l={mf_l} ng={mf_ng} m={mf_m}
Cc out ifo 1n
Rif ifo 0 50
.ac lin 1 {follower_hz} {follower_hz}
.control
run
let follower_gain = abs(v(ifo))
print follower_gain
.endc
