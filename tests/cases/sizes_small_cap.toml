# a cap_cmim side just under the PCell minimum of 1.14 um
[lo_polyphase]

[lo_polyphase.RIP]
device = "rppd"
w_um = 4.0
l_um = 1.28

[lo_polyphase.CQP]
device = "cap_cmim"
w_um = 1.13
l_um = 4.74
