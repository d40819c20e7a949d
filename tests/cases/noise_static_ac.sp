noise_static_ac: .noise of shm_core with the LO held in one state, output noise over the IF band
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
Vip lip 0 {lo_i+0.15}
Vin lin 0 {lo_i-0.15}
Vqp lqp 0 {lo_q+0.15}
Vqn lqn 0 {lo_q-0.15}
Vrf rfs 0 dc 0 ac 1
Rrp rfs rfp 50
Rrn rfn 0 50
Xdut rfp rfn lip lin lqp lqn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50
.control
noise v(op,on) Vrf lin 96 0.5e9 10e9
setplot noise1
let static_psd = mean(onoise_spectrum*onoise_spectrum)
print static_psd
.endc
