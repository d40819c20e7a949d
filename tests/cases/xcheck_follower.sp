xcheck_follower: one IF follower of the core with its current leg, into its AC-coupled 50 ohm
Vcc vcc 0 {vdd}
Xbias vcc vrfb vgt vgf loi loq 0 shm_bias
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
