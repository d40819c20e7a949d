check_pole: one IF load node with two upper-quad collectors and a follower base, LO held static
Vcc vcc 0 {vdd}
RL vcc ld {load_ohm}
Cwire ld 0 {wiring_f}
Iac 0 ld dc 0 ac 1m

* upper quad, one device of each pair on this node, partners to the other load node
Vqp qp 0 {lo_q+lo_static}
Vqn qn 0 {lo_q-lo_static}
Vother other 0 {load_v}
XQ1 ld qp x1 0 npn13G2 Nx={quad_nx}
XQ2 other qn x1 0 npn13G2 Nx={quad_nx}
XQ3 ld qn x2 0 npn13G2 Nx={quad_nx}
XQ4 other qp x2 0 npn13G2 Nx={quad_nx}
Ix1 x1 0 {2*quad_ma*1e-3}
Ix2 x2 0 {2*quad_ma*1e-3}

* follower into its AC-coupled 50 ohm, collector from a low-impedance node
Vcf cf 0 {follower_collector}
XF cf ld out 0 npn13G2 Nx={follower_nx}
Ifol out 0 {follower_ma*1e-3}
Cc out ifo 1n
Rif ifo 0 {follower_load_ohm}

.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e8 1e12
wrdata pole.data v(ld)
.endc
