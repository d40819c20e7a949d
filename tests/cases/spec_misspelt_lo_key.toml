# design/spec.toml with power_dbm of [lo] misspelt

[lo]
frequency_ghz = 46.0
powr_dbm = 0.0
source_ohm = 100.0

[quad_load]
# per output node: two npn13G2 bases (Nx = 1) at 1.25 mA, from .ac of the iq bench load
conductance_ms = 2.6
capacitance_ff = 32.0

[polyphase]
resistor_width_um = 4.0
resistor_range_ohm = [25.0, 400.0]

[mixer]
tail_vdsat_v = 0.2
density_vce_v = 1.0
search_runs = 1200
seed = 1
