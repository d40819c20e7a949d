noise: double-sideband noise figure of shm_core through lo_polyphase, from transient noise
* the core with its own shot and thermal noise sources (shm_core_noise, written by marginsizer
* netlist) and the 100 ohm RF source's thermal noise, with the LO running and no RF tone; one run
* with every source and one with the RF source's alone, each 1 ns to settle and 10 ns after it
* at the 0.5 ps step that the unit noise sources are white to
.param lo_dbm=0 lo_hz=46e9 device_noise=1
.param source_noise={sqrt(4*1.380649e-23*300.15/50)} unit_noise={sqrt(1/(2*0.5e-12))}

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

* LO through the polyphase, its source resistors as noisy as the core
Vlp slp loi dc 0 sin(0 {sqrt(0.8*pwr(10, lo_dbm/10))/2} {lo_hz} 0 0 0)
Vln sln loi dc 0 sin(0 {sqrt(0.8*pwr(10, lo_dbm/10))/2} {lo_hz} 0 0 180)
Rlp slp lop 50
Rln sln lon 50
Vulp ulp 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Vuln uln 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Blp slp lop I=device_noise*source_noise*v(ulp)
Bln sln lon I=device_noise*source_noise*v(uln)
Xpoly lop lon ip in qp qn loq 0 lo_polyphase

* RF source at rest, its thermal noise always on
Rrp rfp 0 50
Rrn rfn 0 50
Vurp urp 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Vurn urn 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Brp rfp 0 I=source_noise*v(urp)
Brn rfn 0 I=source_noise*v(urn)

Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core_noise
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50

.control
set wr_singlescale
set wr_vecnames
* the stop time goes into the data files too, so the post-script can tell a record cut short
set tstop = 11n
tran 0.5p $tstop 1n 0.5p
linearize
let ifd = v(op)-v(on)
let tstop = ifd*0+$tstop
wrdata noise_all.data ifd tstop
alterparam device_noise=0
reset
tran 0.5p $tstop 1n 0.5p
linearize
let ifd = v(op)-v(on)
let tstop = ifd*0+$tstop
wrdata noise_source.data ifd tstop
.endc
