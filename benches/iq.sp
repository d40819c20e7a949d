iq: lo_polyphase at the LO frequency, each output loaded by the bases of its quad
* lo_dbm available from a differential source of source_ohm, LO common mode at the lower quad bias;
* the quads (quad_nx, quad_ma) and their bias (lo_i, lo_q) come from the quad load written with the core
.param lo_dbm=0 lo_hz=46e9 source_ohm=100
.param lo_amp={sqrt(8*source_ohm*1e-3*pwr(10, lo_dbm/10))/2}

Vcm lcm 0 {lo_i}
Vp sp lcm dc 0 ac {lo_amp} 0
Vn sn lcm dc 0 ac {lo_amp} 180
Rsp sp lop {source_ohm/2}
Rsn sn lon {source_ohm/2}
Vbq vbq 0 {lo_q}

Xdut lop lon ip in qp qn vbq 0 lo_polyphase

* lower quad, collectors at the upper quad emitters
Vci ci 0 {lo_q-0.95}
XQI1 ci ip ei1 0 npn13G2 Nx={quad_nx}
XQI2 ci in ei1 0 npn13G2 Nx={quad_nx}
XQI3 ci in ei2 0 npn13G2 Nx={quad_nx}
XQI4 ci ip ei2 0 npn13G2 Nx={quad_nx}
Iei1 ei1 0 {2*quad_ma*1e-3}
Iei2 ei2 0 {2*quad_ma*1e-3}

* upper quad, collectors at the load nodes
Vcq cq 0 {vdd-0.5}
XQQ1 cq qp eq1 0 npn13G2 Nx={quad_nx}
XQQ2 cq qn eq1 0 npn13G2 Nx={quad_nx}
XQQ3 cq qn eq2 0 npn13G2 Nx={quad_nx}
XQQ4 cq qp eq2 0 npn13G2 Nx={quad_nx}
Ieq1 eq1 0 {2*quad_ma*1e-3}
Ieq2 eq2 0 {2*quad_ma*1e-3}

.ac lin 1 {lo_hz} {lo_hz}

.control
set wr_singlescale
set wr_vecnames
run
wrdata iq.data v(ip) v(in) v(qp) v(qn)
.endc
