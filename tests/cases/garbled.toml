kit = "sky130"
frequency_ghz = 2.4
vref_v = [0.9, 1.5
[network]
anode_um = 10.0
