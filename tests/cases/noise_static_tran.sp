noise_static_tran: shm_core_noise with the LO held in one state, 6 ns of output noise at 0.5 ps
.param device_noise=1 source_noise={sqrt(4*1.380649e-23*300.15/50)} unit_noise={sqrt(1/(2*0.5e-12))}
Vcc vcc 0 {vdd}
* bias block with every enable high, its spare legs into the LNA's mirror inputs
Xbias vcc vcc vcc vrfb loi loq vgt vgk vgf lna0 lna1 vcc 0 bias_dist
* the operating point of the bias block, to start ngspice away from its zero-current state; from
* VRFB at 1.3 V ngspice found no transient operating point with the noise sources of the Nx = 2 pair
.nodeset v(xbias.pg)={vdd-1.65} v(xbias.nb)=2.25 v(xbias.na)=1.1 v(xbias.ng)=1.1
+ v(vrfb)=1.25 v(vgt)=0.8 v(vgf)=0.8 v(loq)={vdd-0.5} v(loi)={vdd-1.15}
Vlna0 vlna0 0 {vdd}
Vlna1 vlna1 0 {vdd}
XMLNA0 lna0 lna0 vlna0 vlna0 sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLNA1 lna1 lna1 vlna1 vlna1 sg13_hv_pmos w=8u l=2u ng=1 m=1
Vip lip 0 {lo_i+0.15}
Vin lin 0 {lo_i-0.15}
Vqp lqp 0 {lo_q+0.15}
Vqn lqn 0 {lo_q-0.15}
Rrp rfp 0 50
Rrn rfn 0 50
Vurp urp 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Vurn urn 0 dc 0 trrandom(2 0.5p 0.5p {unit_noise} 0)
Brp rfp 0 I=source_noise*v(urp)
Brn rfn 0 I=source_noise*v(urn)
Xdut rfp rfn lip lin lqp lqn ifp ifn vrfb vgt vgk vgf vcc 0 shm_core_noise
Cop ifp op 1n
Con ifn on 1n
Rop op 0 50
Ron on 0 50
.control
setseed 11
tran 0.5p 7n 1n 0.5p
linearize
let ifd = v(op)-v(on)
set wr_singlescale
set wr_vecnames
wrdata noise_static.data ifd
.endc
