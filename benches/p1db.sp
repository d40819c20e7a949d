p1db: input compression and peak VCE of shm_core through lo_polyphase, four RF levels in one deck
* each level is a coherent transient as in the cg bench (1 ns to settle, one 0.5 ns IF period at a
* fixed 0.25 ps step); the post-script takes the gain and every HBT's VCE over the last IF period
.param lo_dbm=0 rf_dbm=-30 lo_hz=46e9 rf_hz=94e9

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

* LO through the polyphase, common mode at the lower quad bias
Vlp slp loi dc 0 sin(0 {sqrt(0.8*pwr(10, lo_dbm/10))/2} {lo_hz} 0 0 0)
Vln sln loi dc 0 sin(0 {sqrt(0.8*pwr(10, lo_dbm/10))/2} {lo_hz} 0 0 180)
Rlp slp lop 50
Rln sln lon 50
Xpoly lop lon ip in qp qn loq 0 lo_polyphase

* RF, blocked inside the core
Vrp srp 0 dc 0 sin(0 {sqrt(0.8*pwr(10, rf_dbm/10))/2} {rf_hz} 0 0 0)
Vrn srn 0 dc 0 sin(0 {sqrt(0.8*pwr(10, rf_dbm/10))/2} {rf_hz} 0 0 180)
Rrp srp rfp 50
Rrn srn rfn 50

Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50

* the available RF power, carried into the data files for the post-script
Vlevel level 0 {rf_dbm}

.control
set wr_singlescale
set wr_vecnames
* the stop time goes into the data files too, so the post-script can tell a record cut short
set tstop = 1.5n
foreach level -30 -12 -9 -6
  alterparam rf_dbm=$level
  reset
  tran 0.25p $tstop 0 0.25p
  linearize
  let ifd = v(op)-v(on)
  let rfdbm = v(level)
  let tstop = ifd*0+$tstop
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
  wrdata p1db{$level}.data ifd rfdbm tstop vce_qrp vce_qrn vce_ql1 vce_ql2 vce_ql3 vce_ql4 vce_qu1 vce_qu2 vce_qu3 vce_qu4 vce_qfp vce_qfn vce_qrep
  + v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.x1) v(xdut.x2) v(xdut.lp) v(xdut.ln) v(xdut.fc) v(ifp) v(ifn) v(vrfb) v(xbias.er)
end
.endc
