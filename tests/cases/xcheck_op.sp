xcheck_op: the op bench with the device currents of the core's branches
Vcc vcc 0 {vdd}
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
Rrfp rfp 0 50
Rrfn rfn 0 50
Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50
.control
op
let core_ma = (@n.xdut.xmt.nsg13_hv_nmos[ids]+@n.xdut.xmtk.nsg13_hv_nmos[ids])*1e3
let upper_ma = (@q.xdut.xqu1.qnpn13g2[ic]+@q.xdut.xqu2.qnpn13g2[ic]+@q.xdut.xqu3.qnpn13g2[ic]+@q.xdut.xqu4.qnpn13g2[ic])*1e3
let rf_pair_ma = -(@q.xdut.xqrp.qnpn13g2[ie]+@q.xdut.xqrn.qnpn13g2[ie])*1e3
let lp_v = v(xdut.lp)
let ln_v = v(xdut.ln)
let fc_v = v(xdut.fc)
let c1_v = v(xdut.c1)
print core_ma upper_ma rf_pair_ma lp_v ln_v fc_v c1_v
.endc
