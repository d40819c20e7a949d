[mixer]
lo_peak_v = 0.2
tail_vdsat_v = "0.2 V"
density_vce_v = 1.0
search_runs = 360
seed = 1
