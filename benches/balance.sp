balance: lo_polyphase unloaded, swept to find where I and Q are equal in amplitude
Vp lop lcm dc 0 ac 1 0
Vn lon lcm dc 0 ac 1 180
Vcm lcm 0 2.05
Vbq vbq 0 2.8

Xdut lop lon ip in qp qn vbq 0 lo_polyphase

.control
set wr_singlescale
set wr_vecnames
ac dec 400 10e9 200e9
wrdata balance.data v(ip) v(in) v(qp) v(qn)
.endc
