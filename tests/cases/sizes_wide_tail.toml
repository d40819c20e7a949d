# the tail device of shm_core at w = 1e9 um, the review's trial sizes
[shm_core]

[shm_core.MT]
device = "sg13_hv_nmos"
w_um = 1e9
l_um = 1.0
ng = 16
m = 20
