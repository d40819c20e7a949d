[lo]
frequency_ghz = 46.0
power_dbm = 0.0
source_ohm = 100.0

[quad_load]
conductance_ms = 2.6
capacitance_ff = 32.0

[polyphase]
resistor_width_um = 4.0
resistor_range_ohm = [25.0, 400.0]

[mixer]
tail_vdsat_v = 0.2
density_vce_v = 1.0
search_runs = 36
seed = 1
