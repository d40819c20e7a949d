iq with a device that has no model
Xdut lop lon ip in qp qn vbq 0 lo_polyphase
XQbad ci ip ei 0 npn13G2_nosuch Nx=1
.control
ac lin 1 46e9 46e9
.endc
