startup: power-up of shm_core, lo_polyphase and bias_dist from the power-down operating point
* The request rises just after an active clock edge at t = 0. The enables come from bench sources
* at the edges the sequencer will use: EN_REF after two synchroniser edges and one into the first
* state, EN_BASE one edge later and EN_TAIL N + 4 edges after the request.
* LO and RF are held at DC. The final tail current is the operating point with every enable high.
.param tclk=20n wait=4 delay=0.1n trise=0.2n

Vcc vcc 0 {vdd}
Vreq req 0 dc {vdd} pwl(0 0 {delay} 0 {delay+trise} {vdd})
Vref en_ref 0 dc {vdd} pwl(0 0 {3*tclk+delay} 0 {3*tclk+delay+trise} {vdd})
Vbase en_base 0 dc {vdd} pwl(0 0 {4*tclk+delay} 0 {4*tclk+delay+trise} {vdd})
Vtail en_tail 0 dc {vdd} pwl(0 0 {(wait+4)*tclk+delay} 0 {(wait+4)*tclk+delay+trise} {vdd})

* bias block, its spare legs into the LNA's mirror inputs
Xbias en_ref en_base en_tail vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.3 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1

* LO at DC through its source resistance, common mode at the lower quad bias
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
let final_a = @n.xdut.xmt.nsg13_hv_nmos[ids]+@n.xdut.xmtk.nsg13_hv_nmos[ids]
set final_tail = "$&final_a"

save time req en_ref en_base en_tail @n.xdut.xmt.nsg13_hv_nmos[ids] @n.xdut.xmtk.nsg13_hv_nmos[ids]
save xdut.c1 xdut.c2 xdut.e1 xdut.e2 xdut.x1 xdut.x2 xdut.lp xdut.ln xdut.fc ifp ifn vrfb xbias.er
save @q.xdut.xqrp.qnpn13g2[ic] @q.xdut.xqrn.qnpn13g2[ic]
save @q.xdut.xql1.qnpn13g2[ic] @q.xdut.xql2.qnpn13g2[ic] @q.xdut.xql3.qnpn13g2[ic] @q.xdut.xql4.qnpn13g2[ic]
save @q.xdut.xqu1.qnpn13g2[ic] @q.xdut.xqu2.qnpn13g2[ic] @q.xdut.xqu3.qnpn13g2[ic] @q.xdut.xqu4.qnpn13g2[ic]
save @q.xdut.xqfp.qnpn13g2[ic] @q.xdut.xqfn.qnpn13g2[ic] @q.xbias.xqrep.qnpn13g2[ic]
tran 20p 400n 0 20p

let itail = @n.xdut.xmt.nsg13_hv_nmos[ids]+@n.xdut.xmtk.nsg13_hv_nmos[ids]
let final = itail*0+$final_tail
let vce_qrp = v(xdut.c1)-v(xdut.e1)
let vce_qrn = v(xdut.c2)-v(xdut.e2)
let vce_ql1 = v(xdut.x1)-v(xdut.c1)
let vce_ql2 = v(xdut.x2)-v(xdut.c1)
let vce_ql3 = v(xdut.x2)-v(xdut.c2)
let vce_ql4 = v(xdut.x1)-v(xdut.c2)
let vce_qu1 = v(xdut.lp)-v(xdut.x1)
let vce_qu2 = v(xdut.ln)-v(xdut.x1)
let vce_qu3 = v(xdut.ln)-v(xdut.x2)
let vce_qu4 = v(xdut.lp)-v(xdut.x2)
let vce_qfp = v(xdut.fc)-v(ifp)
let vce_qfn = v(xdut.fc)-v(ifn)
let vce_qrep = v(vrfb)-v(xbias.er)
let ic_qrp = @q.xdut.xqrp.qnpn13g2[ic]
let ic_qrn = @q.xdut.xqrn.qnpn13g2[ic]
let ic_ql1 = @q.xdut.xql1.qnpn13g2[ic]
let ic_ql2 = @q.xdut.xql2.qnpn13g2[ic]
let ic_ql3 = @q.xdut.xql3.qnpn13g2[ic]
let ic_ql4 = @q.xdut.xql4.qnpn13g2[ic]
let ic_qu1 = @q.xdut.xqu1.qnpn13g2[ic]
let ic_qu2 = @q.xdut.xqu2.qnpn13g2[ic]
let ic_qu3 = @q.xdut.xqu3.qnpn13g2[ic]
let ic_qu4 = @q.xdut.xqu4.qnpn13g2[ic]
let ic_qfp = @q.xdut.xqfp.qnpn13g2[ic]
let ic_qfn = @q.xdut.xqfn.qnpn13g2[ic]
let ic_qrep = @q.xbias.xqrep.qnpn13g2[ic]
set wr_singlescale
set wr_vecnames
wrdata startup.data req en_ref en_base en_tail itail final vce_qrp ic_qrp vce_qrn ic_qrn vce_ql1 ic_ql1 vce_ql2 ic_ql2 vce_ql3 ic_ql3 vce_ql4 ic_ql4 vce_qu1 ic_qu1 vce_qu2 ic_qu2 vce_qu3 ic_qu3 vce_qu4 ic_qu4 vce_qfp ic_qfp vce_qfn ic_qfn vce_qrep ic_qrep
+ v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.x1) v(xdut.x2) v(xdut.lp) v(xdut.ln) v(xdut.fc) v(ifp) v(ifn) v(vrfb) v(xbias.er)
.endc
