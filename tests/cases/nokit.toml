kit = "nokit"
frequency_ghz = 2.4
vref_v = [0.9, 1.5]
target_expansion_db = 0.7

[network]
anode_um = 10.0
max_anodes = 4
rb_segment_ohm = 2000.0
max_rb_segments = 6
rb_width_um = 0.69
cb_unit_pf = 1.85
max_cb_units = 6
cdec_pf = 3.6
cdec_units = 2
