noise_static_ac: .noise of shm_core with the LO held in one state, output noise over the IF band
Vcc vcc 0 {vdd}
Xbias vcc vrfb vgt vgf loi loq 0 shm_bias
Vip lip 0 {lo_i+0.15}
Vin lin 0 {lo_i-0.15}
Vqp lqp 0 {lo_q+0.15}
Vqn lqn 0 {lo_q-0.15}
Vrf rfs 0 dc 0 ac 1
Rrp rfs rfp 50
Rrn rfn 0 50
Xdut rfp rfn lip lin lqp lqn ifp ifn vrfb vgt vgf vcc 0 shm_core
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
