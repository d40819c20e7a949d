# a note of lo_polyphase that is not a number
[lo_polyphase]
resistance_ohm = "abc"
capacitance_ff = 34.479

[lo_polyphase.RIP]
device = "rppd"
w_um = 4.0
l_um = 1.28
