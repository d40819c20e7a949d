ifbw: IF bandwidth of shm_core through lo_polyphase, twelve RF tones in one coherent transient
* RF tones at twice the LO + 2 to 24 GHz in 2 GHz steps, each tone_dbm available from the 100 ohm
* differential source, at Schroeder phases to keep the sum's peak low; every tone is a multiple of
* 2 GHz, so the last 0.5 ns at the fixed 0.25 ps step holds each IF tone in a whole bin
.param lo_dbm=0 tone_dbm=-40 lo_hz=46e9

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

* RF tones, a series string on each side
Vrp1 srp srp1 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+2e9} 0 0 15)
Vrp2 srp1 srp2 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+4e9} 0 0 60)
Vrp3 srp2 srp3 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+6e9} 0 0 135)
Vrp4 srp3 srp4 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+8e9} 0 0 240)
Vrp5 srp4 srp5 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+10e9} 0 0 15)
Vrp6 srp5 srp6 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+12e9} 0 0 180)
Vrp7 srp6 srp7 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+14e9} 0 0 15)
Vrp8 srp7 srp8 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+16e9} 0 0 240)
Vrp9 srp8 srp9 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+18e9} 0 0 135)
Vrp10 srp9 srp10 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+20e9} 0 0 60)
Vrp11 srp10 srp11 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+22e9} 0 0 15)
Vrp12 srp11 0 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+24e9} 0 0 0)
Vrn1 srn srn1 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+2e9} 0 0 195)
Vrn2 srn1 srn2 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+4e9} 0 0 240)
Vrn3 srn2 srn3 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+6e9} 0 0 315)
Vrn4 srn3 srn4 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+8e9} 0 0 60)
Vrn5 srn4 srn5 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+10e9} 0 0 195)
Vrn6 srn5 srn6 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+12e9} 0 0 0)
Vrn7 srn6 srn7 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+14e9} 0 0 195)
Vrn8 srn7 srn8 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+16e9} 0 0 60)
Vrn9 srn8 srn9 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+18e9} 0 0 315)
Vrn10 srn9 srn10 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+20e9} 0 0 240)
Vrn11 srn10 srn11 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+22e9} 0 0 195)
Vrn12 srn11 0 dc 0 sin(0 {sqrt(0.8*pwr(10, tone_dbm/10))/2} {2*lo_hz+24e9} 0 0 180)
Rrp srp rfp 50
Rrn srn rfn 50

Xdut rfp rfn ip in qp qn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50

.control
* the stop time goes into the data file too, so the post-script can tell a record cut short
set tstop = 1.5n
tran 0.25p $tstop 0 0.25p
linearize
let ifd = v(op)-v(on)
let tstop = ifd*0+$tstop
set wr_singlescale
set wr_vecnames
wrdata ifbw.data ifd tstop
.endc
