# An input of an earlier release, which still gives the phase limit that the specification now sets

[lo]
frequency_ghz = 46.0
power_dbm = 0.0
source_ohm = 100.0

[quad_load]
# per output node: two npn13G2 bases (Nx = 1) at 1.25 mA, from .ac of the iq bench load
conductance_ms = 2.6
capacitance_ff = 32.0

[polyphase]
resistor_width_um = 4.0
resistor_range_ohm = [25.0, 400.0]
phase_error_max_deg = 5.0

[mixer]
tail_vdsat_v = 0.2
density_vce_v = 1.0
search_runs = 1200
seed = 1
