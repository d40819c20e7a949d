xcheck_lo2: the cg bench with no RF tone and one RF base fed delta above the other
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
Vdelta vrfbn vrfb {delta}
Vlp slp loi dc 0 sin(0 {sqrt(0.8)/2} 46e9 0 0 0)
Vln sln loi dc 0 sin(0 {sqrt(0.8)/2} 46e9 0 0 180)
Rlp slp lop 50
Rln sln lon 50
Xpoly lop lon ip in qp qn loq 0 lo_polyphase
Rrp rfp 0 50
Rrn rfn 0 50
Xdut rfp rfn ip in qp qn ifp ifn vrfb vrfbn vgt vgk vgf vcc 0 shm_core_split
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50
Vlevel level 0 -30
.control
op
let imbalance_ma = (@q.xdut.xqrp.qnpn13g2[ic]-@q.xdut.xqrn.qnpn13g2[ic])*1e3
print imbalance_ma
set tstop = 1.5n
tran 0.25p $tstop 0 0.25p
linearize
let ifd = v(op)-v(on)
let rfdbm = v(level)
let tstop = ifd*0+$tstop
set wr_singlescale
set wr_vecnames
wrdata cg.data ifd rfdbm tstop
.endc
