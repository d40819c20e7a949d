pd: shm_core, lo_polyphase and bias_dist in power-down, every enable low
* ivdd_ua is the whole VCC current; the LNA's mirror inputs hang from their own supply. The
* hold resistances come from a second operating point with 1 uA drawn from each base bias port.
Vcc vcc 0 {vdd}
Vref en_ref 0 0
Vbase en_base 0 0
Vtail en_tail 0 0

* bias block, its spare legs into the LNA's mirror inputs
Xbias en_ref en_base en_tail vrfb loi loq vgt vgf lna0 lna1 vcc 0 bias_dist
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1
Ihrfb vrfb 0 0
Ihloi loi 0 0
Ihloq loq 0 0

* LO at DC through its source resistance
Rlp loi lop 50
Rln loi lon 50
Xpoly lop lon ip in qp qn loq 0 lo_polyphase

* RF sources at rest, outputs into the AC-coupled 100 ohm differential load
Rrfp rfp 0 50
Rrfn rfn 0 50
Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgf vcc 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50

.control
op
let ivdd_ua = -i(vcc)*1e6
let lna_ua = -(i(vlna0)+i(vlna1))*1e6
let vcb = vector(13)
let vcb[0] = v(xdut.c1)-v(xdut.bp)
let vcb[1] = v(xdut.c2)-v(xdut.bn)
let vcb[2] = v(xdut.x1)-v(ip)
let vcb[3] = v(xdut.x2)-v(in)
let vcb[4] = v(xdut.x2)-v(ip)
let vcb[5] = v(xdut.x1)-v(in)
let vcb[6] = v(xdut.lp)-v(qp)
let vcb[7] = v(xdut.ln)-v(qn)
let vcb[8] = v(xdut.ln)-v(qp)
let vcb[9] = v(xdut.lp)-v(qn)
let vcb[10] = v(xdut.fc)-v(xdut.lp)
let vcb[11] = v(xdut.fc)-v(xdut.ln)
let vcb[12] = 0
let vcb_max_v = vecmax(vcb)
let rfb0 = v(vrfb)
let loi0 = v(loi)
let loq0 = v(loq)
print ivdd_ua lna_ua vcb_max_v
alter ihrfb dc = -1u
alter ihloi dc = -1u
alter ihloq dc = -1u
op
let hold_rfb_ohm = (v(vrfb)-op1.rfb0)/1u
let hold_loi_ohm = (v(loi)-op1.loi0)/1u
let hold_loq_ohm = (v(loq)-op1.loq0)/1u
let hold = vector(3)
let hold[0] = hold_rfb_ohm
let hold[1] = hold_loi_ohm
let hold[2] = hold_loq_ohm
let hold_ohm = vecmax(hold)
print hold_ohm
.endc
