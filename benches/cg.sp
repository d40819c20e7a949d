cg: conversion gain of shm_core through lo_polyphase, 94 GHz RF to 2 GHz IF, coherent transient
* LO and RF each from a 100 ohm differential source of the given available power (open-circuit
* peak per side sqrt(8 R P)/2 with R = 100 ohm); 1 ns to settle,
* then one 0.5 ns IF period at a fixed 0.25 ps step, which holds every tone in a whole bin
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

* the available RF power, carried into the data file for the post-script
Vlevel level 0 {rf_dbm}

.control
* the stop time goes into the data file too, so the post-script can tell a record cut short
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
