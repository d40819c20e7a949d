check_stack: the core stack at its operating point, RF base from a VBE replica, tail from an sg13_hv_nmos mirror
Vcc vcc 0 {vdd}
RL1 vcc lp {load_ohm}
RL2 vcc ln {load_ohm}

* both quads with their bases at the LO bias, LO at its crossing
Vq qb 0 {lo_q}
XU1 lp qb x1 0 npn13G2 Nx={quad_nx}
XU2 ln qb x1 0 npn13G2 Nx={quad_nx}
XU3 ln qb x2 0 npn13G2 Nx={quad_nx}
XU4 lp qb x2 0 npn13G2 Nx={quad_nx}
Vi ib 0 {lo_i}
XL1 x1 ib y1 0 npn13G2 Nx={quad_nx}
XL2 x2 ib y1 0 npn13G2 Nx={quad_nx}
XL3 x2 ib y2 0 npn13G2 Nx={quad_nx}
XL4 x1 ib y2 0 npn13G2 Nx={quad_nx}

* replica and RF pair
Irep vcc rb {rf_ma*1e-3}
XQR rb rb rre 0 npn13G2 Nx={rf_nx}
RRE rre rt {emitter_ohm}
Vrt rt 0 {tail_drain}
XR1 y1 rb e1 0 npn13G2 Nx={rf_nx}
XR2 y2 rb e2 0 npn13G2 Nx={rf_nx}
RE1 e1 t {emitter_ohm}
RE2 e2 t {emitter_ohm}

* tail mirror
Vsense t td 0
Iref vcc g {tail_ma*1e-3/tail_ratio}
XMR g g 0 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng} m=1
XMT td g 0 0 sg13_hv_nmos w={tail_w} l={tail_l} ng={tail_ng} m={tail_ratio}

.control
op
let tail_ma = i(vsense)*1e3
let tail_drain_v = v(t)
let tail_vdsat_v = @n.xmt.nsg13_hv_nmos[vdss]
let vbe_rf_v = v(rb)-v(e1)
let vbe_lower_v = v(ib)-v(y1)
let vbe_upper_v = v(qb)-v(x1)
let vce_upper_v = v(lp)-v(x1)
let vce_lower_v = v(x1)-v(y1)
let vce_rf_v = v(y1)-v(e1)
print tail_ma tail_drain_v tail_vdsat_v vbe_rf_v vbe_lower_v vbe_upper_v vce_upper_v vce_lower_v vce_rf_v
.endc
