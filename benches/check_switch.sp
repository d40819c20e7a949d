check_switch: both quads driven by ideal LO_I and LO_Q at the bases, a DC current imbalance in place of the RF pair
* collectors held at the load voltage, so the 2*LO current is read without the load pole
* Each quad swings lo_amp unless lo_i_amp or lo_q_amp is given, and rf_amp adds a tone at rf_hz to
* each side's current. ngspice keeps the last value of a parameter, so these go after this body.
.param lo_i_amp={lo_amp} lo_q_amp={lo_amp} rf_amp=0 rf_hz=94e9
Vp lp 0 {load_v}
Vn ln 0 {load_v}

* upper quad, LO_Q = A sin
Vqp qp 0 dc {lo_q} sin({lo_q} {lo_q_amp} {lo_hz} 0 0 0)
Vqn qn 0 dc {lo_q} sin({lo_q} {lo_q_amp} {lo_hz} 0 0 180)
XU1 lp qp x1 0 npn13G2 Nx={quad_nx}
XU2 ln qn x1 0 npn13G2 Nx={quad_nx}
XU3 ln qp x2 0 npn13G2 Nx={quad_nx}
XU4 lp qn x2 0 npn13G2 Nx={quad_nx}

* lower quad, LO_I = A cos
Vip ip 0 dc {lo_i} sin({lo_i} {lo_i_amp} {lo_hz} 0 0 90)
Vin in 0 dc {lo_i} sin({lo_i} {lo_i_amp} {lo_hz} 0 0 270)
XL1 x1 ip y1 0 npn13G2 Nx={quad_nx}
XL2 x2 in y1 0 npn13G2 Nx={quad_nx}
XL3 x2 ip y2 0 npn13G2 Nx={quad_nx}
XL4 x1 in y2 0 npn13G2 Nx={quad_nx}

* RF pair collector currents, unbalanced by imbalance
Iy1 y1 0 dc {rf_ma*1e-3*(1+imbalance)} sin({rf_ma*1e-3*(1+imbalance)} {rf_amp} {rf_hz} 0 0 0)
Iy2 y2 0 dc {rf_ma*1e-3*(1-imbalance)} sin({rf_ma*1e-3*(1-imbalance)} {rf_amp} {rf_hz} 0 0 180)
