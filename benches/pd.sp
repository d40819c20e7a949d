pd: shm_core, lo_polyphase and bias_dist in power-down, every enable low
* ivdd_ua is the whole VCC current; the LNA's mirror inputs hang from their own supply
Vcc vcc 0 {vdd}
Vref en_ref 0 0
Vbase en_base 0 0
Vtail en_tail 0 0

* bias block, its spare legs into the LNA's mirror inputs
Xbias en_ref en_base en_tail vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1

* LO at DC through its source resistance
Rlp loi lop 50
Rln loi lon 50
Xpoly lop lon ip in qp qn loq 0 lo_polyphase

* RF sources at rest, outputs into the AC-coupled 100 ohm differential load
Rrfp rfp 0 50
Rrfn rfn 0 50
Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core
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
* QREP is diode-connected
let vcb[12] = v(vrfb)-v(vrfb)
let vcb_max_v = vecmax(vcb)
let ic = vector(13)
let ic[0] = abs(@q.xdut.xqrp.qnpn13g2[ic])
let ic[1] = abs(@q.xdut.xqrn.qnpn13g2[ic])
let ic[2] = abs(@q.xdut.xql1.qnpn13g2[ic])
let ic[3] = abs(@q.xdut.xql2.qnpn13g2[ic])
let ic[4] = abs(@q.xdut.xql3.qnpn13g2[ic])
let ic[5] = abs(@q.xdut.xql4.qnpn13g2[ic])
let ic[6] = abs(@q.xdut.xqu1.qnpn13g2[ic])
let ic[7] = abs(@q.xdut.xqu2.qnpn13g2[ic])
let ic[8] = abs(@q.xdut.xqu3.qnpn13g2[ic])
let ic[9] = abs(@q.xdut.xqu4.qnpn13g2[ic])
let ic[10] = abs(@q.xdut.xqfp.qnpn13g2[ic])
let ic[11] = abs(@q.xdut.xqfn.qnpn13g2[ic])
let ic[12] = abs(@q.xbias.xqrep.qnpn13g2[ic])
let ic_max_na = vecmax(ic)*1e9
* each base bias port is held by its pull-down, in triode at zero VDS
let hold = vector(3)
let hold[0] = 1/@n.xbias.xmnrboff.nsg13_hv_nmos[gds]
let hold[1] = 1/@n.xbias.xmnlioff.nsg13_hv_nmos[gds]
let hold[2] = 1/@n.xbias.xmnlqoff.nsg13_hv_nmos[gds]
let hold_ohm = vecmax(hold)
print ivdd_ua lna_ua vcb_max_v ic_max_na hold_ohm
.endc
