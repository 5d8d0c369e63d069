kit = "nokit"
frequency_ghz = 2.4
vref_v = [0.9, 1.5]

[network]
anode_um = 10.0
anode_count = 1
rb_ohm = 4000.0
rb_segments = 2
rb_width_um = 0.69
cb_pf = 7.4
cb_units = 4
cdec_pf = 3.6
cdec_units = 2
