check_gain: RF pair, both quads held static, loads and followers, .ac at the IF
Vcc vcc 0 {vdd}
RL1 vcc lp {load_ohm}
RL2 vcc ln {load_ohm}

* upper quad, LO_Q held with qp high
Vqp qp 0 {lo_q+lo_static}
Vqn qn 0 {lo_q-lo_static}
XU1 lp qp x1 0 npn13G2 Nx={quad_nx}
XU2 ln qn x1 0 npn13G2 Nx={quad_nx}
XU3 ln qp x2 0 npn13G2 Nx={quad_nx}
XU4 lp qn x2 0 npn13G2 Nx={quad_nx}

* lower quad, LO_I held with ip high
Vip ip 0 {lo_i+lo_static}
Vin in 0 {lo_i-lo_static}
XL1 x1 ip y1 0 npn13G2 Nx={quad_nx}
XL2 x2 in y1 0 npn13G2 Nx={quad_nx}
XL3 x2 ip y2 0 npn13G2 Nx={quad_nx}
XL4 x1 in y2 0 npn13G2 Nx={quad_nx}

* RF pair with an ideal tail, 1 V differential
Vrfp rfp 0 dc {rf_base} ac 0.5
Vrfn rfn 0 dc {rf_base} ac 0.5 180
XR1 y1 rfp e1 0 npn13G2 Nx={rf_nx}
XR2 y2 rfn e2 0 npn13G2 Nx={rf_nx}
RE1 e1 t {emitter_ohm}
RE2 e2 t {emitter_ohm}
Itail t 0 {tail_ma*1e-3}

* followers into the AC-coupled 100 ohm differential load
Vcf cf 0 {follower_collector}
XF1 cf lp op 0 npn13G2 Nx={follower_nx}
XF2 cf ln on 0 npn13G2 Nx={follower_nx}
Ifol1 op 0 {follower_ma*1e-3}
Ifol2 on 0 {follower_ma*1e-3}
Cc1 op ifp 1n
Cc2 on ifn 1n
Rout1 ifp 0 {follower_load_ohm}
Rout2 ifn 0 {follower_load_ohm}

.control
ac lin 1 2e9 2e9
let static_gain_db = db(v(ifp)-v(ifn))
print static_gain_db
.endc
