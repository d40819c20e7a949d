[lo]
frequency_ghz = 46.0
power_dbm = 0.0
source_ohm = 100.0

[quad_load]
conductance_ms = 2.6
capacitance_ff = 32.0

[polyphase]
resistor_width_um = 0.49
resistor_range_ohm = [25.0, 400.0]
