op: shm_core through lo_polyphase at its operating point, biased by bias_dist
Vcc vcc 0 {vdd}
Vcore vcc vccd 0

* bias block with every enable high, its spare legs into the LNA's mirror inputs
Xbias vcc vcc vcc vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.3 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1
Xpoly loi loi ip in qp qn loq 0 lo_polyphase

* RF sources at rest, outputs into the AC-coupled 100 ohm differential load
Rrfp rfp 0 50
Rrfn rfn 0 50
Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vccd 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50

.control
op
let core_ma = (@n.xdut.xmt.nsg13_hv_nmos[ids]+@n.xdut.xmtk.nsg13_hv_nmos[ids])*1e3
let total_ma = -i(vcc)*1e3
let bias_ma = total_ma-i(vcore)*1e3
let lna0_ua = -i(vlna0)*1e6
let lna1_ua = -i(vlna1)*1e6
let follower_ma = (@n.xdut.xmfp.nsg13_hv_nmos[ids]+@n.xdut.xmfn.nsg13_hv_nmos[ids])*1e3
let tail_margin_v = v(xdut.tail)-@n.xdut.xmt.nsg13_hv_nmos[vdss]
let vce = vector(13)
let vce[0] = v(xdut.c1)-v(xdut.e1)
let vce[1] = v(xdut.c2)-v(xdut.e2)
let vce[2] = v(xdut.x1)-v(xdut.c1)
let vce[3] = v(xdut.x2)-v(xdut.c1)
let vce[4] = v(xdut.x2)-v(xdut.c2)
let vce[5] = v(xdut.x1)-v(xdut.c2)
let vce[6] = v(xdut.lp)-v(xdut.x1)
let vce[7] = v(xdut.ln)-v(xdut.x1)
let vce[8] = v(xdut.ln)-v(xdut.x2)
let vce[9] = v(xdut.lp)-v(xdut.x2)
let vce[10] = v(xdut.fc)-v(ifp)
let vce[11] = v(xdut.fc)-v(ifn)
let vce[12] = v(vrfb)-v(xbias.er)
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
print core_ma total_ma bias_ma follower_ma lna0_ua lna1_ua tail_margin_v vce_max_v vce_min_v
.endc
