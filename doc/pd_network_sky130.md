# pd_network on SKY130

pd_network is the diode network of the predistorter: Cb1 from RFIN to the anode A, Cb2 from A to RFOUT, one p+/n-well diode from A to VSS, Rb from A to BIAS and Cdec from BIAS to VSS. BIAS is driven by the bench until the buffer exists. The sizes are the plan's starting point and live in `spec/sky130.toml`, from which `make build` writes the xschem schematic and symbol, the netlist and the GDS into `build/sky130/`.

## Ports

| port | kind | layer of its label |
|---|---|---|
| RFIN | RF input, DC-blocked by Cb1 | metal 3 |
| RFOUT | RF output, DC-blocked by Cb2 | metal 3 |
| BIAS | bias node, from the buffer | metal 1 |
| VSS | diode cathode well, substrate ring, Cdec bottom plate | metal 1 |

## Devices

| part | device | drawn | value |
|---|---|---|---|
| Cb1, Cb2 | sky130_fd_pr__cap_mim_m3_1 | 4 units of 30.26 um square each | 7.398 pF each |
| Cdec | sky130_fd_pr__cap_mim_m3_1 | 2 units of 29.85 um square | 3.600 pF |
| D1 | sky130_fd_pr__diode_pd2nw_05v5 | one 10 um square anode, n+ ring as cathode | area = 100, perim = 40 |
| Rb | sky130_fd_pr__res_high_po_0p69 | 2 segments of L = 3.125 um | 4.0 kOhm at tt |

The MIM values follow the card (2 fF/um^2 over the plate grown by 0.15 um). The diode is sized in the card's own units, um^2 and um, because the kit library sets scale = 1e-6. The MIM top plates (metal 4) sit on A and BIAS, so the bottom-plate capacitance to substrate loads the 50 ohm ports and VSS rather than the anode. The drawn sizes and values in this note are the figures that the layout build (`pd_network.build`) returns on the commit that carries it, and the resistor's value is the card's at tt.

## Substrate ring

The forward-biased anode is also the emitter of a vertical PNP whose collector is the substrate, so most of the anode current returns through the substrate (design review, row B2). A closed p+ ring on VSS is therefore drawn around the diode's n-well, at difftap.11 (0.13 um) from it. It is 0.41 um of tap with contacts, li and metal 1, and its metal 1 opens only where the anode exit crosses it. Its south side is joined to the cathode ring, and a metal 1 riser takes it to the VSS stack on the Cdec landing. The resistor bodies are VSS in the schematic, and they reach it through the substrate and this ring.

| figure | value |
|---|---|
| n-well | 11.72 um by 11.72 um |
| gap from the n-well to the ring | 0.13 um |
| inner perimeter of the ring | 47.92 um |
| lateral path, gap over inner perimeter | 0.0027 squares |

We estimate the substrate resistance in the collector from the kit's own pwell sheet resistance in the Magic technology file (4.4 kOhm per square). The lateral path from the well edge to the ring gives 4.4 kOhm x 0.0027 = 11.9 ohm. The current is injected over the whole well bottom, though, and the sideways spread under a uniformly fed square well adds about 0.035 times the sheet resistance, or 155 ohm, whatever the ring. The material under the well is not the pwell implant, so this part is only indicative, and the vertical path into the bulk is not counted. We take 12 ohm to 170 ohm as the range, which the PNP comparison (doc/pnp_comparison.md) brackets.

The cell is 128.92 um by 109.38 um (signoff's pd_network.area_um2 = 14101).

## Results

From `make test` (signoff run signoff/predistorter_sky130.toml) on the commit that carries this note. drc, lvs (13 devices and 4 ports) and pex pass, and Magic extracts 958.0 fF of wiring capacitance. Every sparam run goes through `python3 -m ardent_sizer bench`, which places the diode with rs_int = 0 on the netlist that signoff extracted (design review, row B1).

| corner | VREF | il_db after extraction |
|---|---|---|
| tt | 0.9 V | 0.599 dB |
| tt | 1.5 V | 1.363 dB |
| ss_hot | 0.9 V | 0.722 dB |
| ss_hot | 1.5 V | 1.226 dB |
| ff_cold | 0.9 V | 0.488 dB |
| ff_cold | 1.5 V | 1.591 dB |

The limit is 2 dB, so the worst point (ff_cold at 1.5 V) has 0.41 dB of margin. The same bench run through `spice.run_bench` on the schematic netlist (build/sky130/pd_network.spice), a run made for this note and not kept in the tests, gave 0.084 dB to 0.091 dB less at every point. Magic adds 57 fF from each port to VSS (the MIM bottom plates) and 0.33 pF from A to each port (metal 4 over metal 3), and we have not run which of them makes the difference.

Two faults run in the same signoff run and fail the row by value:

| fault | patch | il_db |
|---|---|---|
| Cb cut to a tenth | `tests/faults/cb_tenth.patch` | 6.40 dB to 8.96 dB |
| ten anodes in place of one | `tests/faults/ten_anodes.patch` | 1.95 dB to 2.88 dB, worst at ss_hot and 1.5 V |
