# a series resistor of lo_polyphase 1e9 um long
[lo_polyphase]

[lo_polyphase.RIP]
device = "rppd"
w_um = 4.0
l_um = 1e9
