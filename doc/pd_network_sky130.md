# pd_network on SKY130

pd_network is the diode network of the predistorter: Cb1 from RFIN to the anode A, Cb2 from A to RFOUT, one p+/n-well diode from A to VSS, Rb from A to BIAS and Cdec from BIAS to VSS. BIAS is driven by the bench until the buffer exists. The sizes are the plan's starting point and live in `spec/sky130.toml`, from which `make build` writes the xschem schematic and symbol, the netlist and the GDS into `build/sky130/`.

## Ports

| port | kind | layer of its label |
|---|---|---|
| RFIN | RF input, DC-blocked by Cb1 | metal 3 |
| RFOUT | RF output, DC-blocked by Cb2 | metal 3 |
| BIAS | bias node, from the buffer | metal 1 |
| VSS | diode cathode well, substrate tie, Cdec bottom plate | metal 1 |

## Devices

| part | device | drawn | value |
|---|---|---|---|
| Cb1, Cb2 | sky130_fd_pr__cap_mim_m3_1 | 4 units of 30.26 um square each | 7.398 pF each |
| Cdec | sky130_fd_pr__cap_mim_m3_1 | 2 units of 29.85 um square | 3.600 pF |
| D1 | sky130_fd_pr__diode_pd2nw_05v5 | one 10 um square anode, n+ ring as cathode | area = 100, perim = 40 |
| Rb | sky130_fd_pr__res_high_po_0p69 | 2 segments of L = 3.125 um | 4.0 kOhm at tt |

The MIM values follow the card (2 fF/um^2 over the plate grown by 0.15 um). The diode is sized in the card's own units, um^2 and um, because the kit library sets scale = 1e-6. The MIM top plates (metal 4) sit on A and BIAS, so the bottom-plate capacitance to substrate loads the 50 ohm ports and VSS rather than the anode. The substrate tie is a p+ strip on VSS, because the resistor bodies and the substrate are VSS in the schematic.

The cell is 128.92 um by 110.26 um (signoff's pd_network.area_um2 = 14214).

## Results

From `make test` (signoff run signoff/predistorter_sky130.toml, then make loss-check) on the commit that added this note. drc, lvs (13 devices and 4 ports) and pex pass, and Magic extracts 957.7 fF of wiring capacitance. The extracted loss lies about 0.1 dB above the schematic's. In scratch decks outside the project, removing the two port capacitances to VSS (57 fF each, from the bottom plates) brought most of it back, while the 0.33 pF that Magic adds from A to each port (metal 4 over metal 3, probably counted again beside the MIM model) lowers the loss slightly.

| corner | VREF | il_db after extraction (signoff) | il_db with rs_int = 0 (loss check) |
|---|---|---|---|
| tt | 0.9 V | 0.642 dB | 0.598 dB |
| tt | 1.5 V | 1.334 dB | 1.363 dB |
| ss_hot | 0.9 V | 0.704 dB | 0.722 dB |
| ss_hot | 1.5 V | 1.211 dB | 1.225 dB |
| ff_cold | 0.9 V | 0.530 dB | 0.488 dB |
| ff_cold | 1.5 V | 1.674 dB | 1.591 dB |

The limit is 2 dB, so the worst point (ff_cold at 1.5 V) has 0.33 dB of margin. The Cb fault (`tests/faults/cb_tenth.patch`) raises the loss to between 6.38 dB and 9.06 dB and fails the row, as it must.

The two columns differ only by the diode card's series term (design review, row B1), and `make loss-check` fails if any point differs by more than 0.15 dB.
