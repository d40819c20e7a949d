[lo]
frequency_ghz = 46.0
power_dbm = 0.0
source_ohm = 100.0

[quad_load
conductance_ms = 2.6
