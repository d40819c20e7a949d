check_tail: RF pair at the peak-fT density, bases from a VBE replica, tail drain held at its budget
Vcc vcc 0 {vdd}

* replica at the RF device current, emitter through R_E to the drain target
Irep vcc rb {rf_ma*1e-3}
XQR rb rb rre 0 npn13G2 Nx={rf_nx}
RRE rre rt {emitter_ohm}
Vrt rt 0 {tail_drain}

* RF pair, collectors at the lower quad emitters
Vcol col 0 {lower_emitter}
XQ1 col rb e1 0 npn13G2 Nx={rf_nx}
XQ2 col rb e2 0 npn13G2 Nx={rf_nx}
RE1 e1 t {emitter_ohm}
RE2 e2 t {emitter_ohm}
Vtail t 0 {tail_drain}

.control
op
let tail_ma = i(vtail)*1e3
print tail_ma
.endc
