# the tail device of shm_core with a multiplier of 1e9
[shm_core]

[shm_core.MT]
device = "sg13_hv_nmos"
w_um = 160.0
l_um = 1.0
ng = 16
m = 1e9
