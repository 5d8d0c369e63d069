kit = "sky130"
frequency_ghz = 2.4
vref_v = [0.9, 1.5]
target_expansion_db = 0.7       # at the expansion row's worst corner, 0.2 dB above its limit

# DRAWABLE STEPS
# The sizer picks the anode count, the Rb segment count and the Cb unit count.
[network]
anode_um = 28.0                 # side of one square p+ anode
max_anodes = 4
rb_segment_ohm = 2000.0         # one res_high_po segment at tt
max_rb_segments = 6
rb_width_um = 0.69              # one of the kit's fixed res_high_po widths
cb_unit_pf = 1.85               # one MIM unit of Cb1 or Cb2
max_cb_units = 6
cdec_pf = 3.6
cdec_units = 2
