# pd_network on SKY130

pd_network is the diode network of the predistorter: Cb1 from RFIN to the anode A, Cb2 from A to RFOUT, one p+/n-well diode from A to VSS, Rb from A to BIAS and Cdec from BIAS to VSS. BIAS is driven by an ideal source in the benches of this note, and since the top cell was drawn signoff judges the network's rows on the whole predistorter, with the buffer driving BIAS ("predistorter on SKY130"). `spec/sky130.toml` gives the drawable steps (the anode, the Rb segment and the Cb unit) and the target expansion. The network sizer picks the counts and writes them into `build/sky130/sizes.json` ("The paper's model and the network sizer"), and `make build` then writes the xschem schematic and symbol, the netlist and the GDS into `build/sky130/`.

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
| Cb1, Cb2 | sky130_fd_pr__cap_mim_m3_1 | 5 units of 30.26 um square each | 9.248 pF each |
| Cdec | sky130_fd_pr__cap_mim_m3_1 | 2 units of 29.85 um square | 3.600 pF |
| D1 | sky130_fd_pr__diode_pd2nw_05v5 | one 10 um square anode, n+ ring as cathode | area = 100, perim = 40 |
| Rb | sky130_fd_pr__res_high_po_0p69 | 2 segments of L = 3.125 um | 4.0 kOhm at tt |

The MIM values follow the card (2 fF/um^2 over the plate grown by 0.15 um). The diode is sized in the card's own units, um^2 and um. ngspice 45 takes area and pj as written (the kit's scale option acts only on w and l), and the card's js and cj are per um^2. The MIM top plates (metal 4) sit on A and BIAS, so the bottom-plate capacitance to substrate loads the 50 ohm ports and VSS rather than the anode. The drawn sizes and values in this note are the figures that the layout build (`pd_network.build`) returns on the commit that carries it, and the resistor's value is the card's at tt.

## Substrate ring

The forward-biased anode is also the emitter of a vertical PNP whose collector is the substrate, so most of the anode current returns through the substrate (design review, row B2). A closed p+ ring on VSS is therefore drawn around the diode's n-well, at difftap.11 (0.13 um) from it. It is 0.41 um of tap with contacts, li and metal 1, and its metal 1 opens only where the anode exit crosses it. Its south side is joined to the cathode ring, and a metal 1 riser takes it to the VSS stack on the Cdec landing. The resistor bodies are VSS in the schematic, and they reach it through the substrate and this ring.

| figure | value |
|---|---|
| n-well | 11.72 um by 11.72 um |
| gap from the n-well to the ring | 0.13 um |
| inner perimeter of the ring | 47.92 um |
| lateral path, gap over inner perimeter | 0.0027 squares |

We estimate the substrate resistance in the collector from the kit's own pwell sheet resistance in the Magic technology file (4.4 kOhm per square). The lateral path from the well edge to the ring gives 4.4 kOhm x 0.0027 = 11.9 ohm. The current is injected over the whole well bottom, though, and the sideways spread under a uniformly fed square well adds about 0.035 times the sheet resistance, or 155 ohm, whatever the ring. The material under the well is not the pwell implant, so this part is only indicative, and the vertical path into the bulk is not counted. We take 12 ohm to 170 ohm as the range, which the PNP comparison ("Diode card against the vertical PNP card") brackets.

The cell is 191.84 um by 109.38 um (signoff's pd_network.area_um2 = 20983).

## Results

From `make build` and `signoff run signoff/predistorter_sky130.toml` on commit d7c0607, with the sizer's pick (one 10 um anode, Rb of two 2 kOhm segments, Cb of five 1.85 pF units). drc, lvs (15 devices and 4 ports) and pex pass, and Magic extracts 1343 fF of wiring capacitance. The units of Cb1 and Cb2 stand in a grid of three columns, so five and six units give the same cell. Every sparam run goes through `python3 -m ardent_sizer bench`, which places the diode with rs_int = 0 on the netlist that signoff extracted (design review, row B1).

| corner | VREF | il_db after extraction |
|---|---|---|
| tt | 0.9 V | 0.568 dB |
| tt | 1.5 V | 1.331 dB |
| ss_hot | 0.9 V | 0.700 dB |
| ss_hot | 1.5 V | 1.203 dB |
| ff_cold | 0.9 V | 0.446 dB |
| ff_cold | 1.5 V | 1.547 dB |

The limit is 2 dB, so the worst point (ff_cold at 1.5 V) has 0.45 dB of margin. On the schematic netlist the same bench gives 1.215 dB at tt and 1.431 dB at ff_cold, both at 1.5 V (`python3 studies/prediction/run.py sky130` on d7c0607), so extraction adds about 0.12 dB. On the earlier one-anode network with four Cb units, Magic added 57 fF from each port to VSS (the MIM bottom plates) and 0.33 pF from A to each port (metal 4 over metal 3), and we have not run which of them makes the difference.

Two faults fail the row by value, cb_tenth in the same signoff run and larger_anodes in the default run of `make variants` on 942acfa:

| fault | patch | il_db |
|---|---|---|
| Cb units drawn at a tenth | `tests/faults/cb_tenth.patch` | 4.98 dB to 7.24 dB |
| anodes drawn with a larger side, the least whole micrometre at which the model puts the worst loss 0.5 dB past the row (32 um on this pick) | `tests/faults/larger_anodes.patch` | 1.82 dB to 2.90 dB, worst at ss_hot and 1.5 V |

Both patch the drawn plan (`network.drawn`). The sizer reads only the Cdec side from it, so the sizer's own pick and its confirmation run are those of the clean design. larger_anodes replaced ten_anodes, which drew ten anodes on any design and so missed the row on a network of small anodes (design review, row B10). ten_anodes gave 1.86 dB to 2.83 dB on this pick on d7c0607.

## Single-tone bench

The tran bench (`benches/tran.sp`) drives pd_network from a 50 ohm source into a 50 ohm load with one tone at 2.4 GHz, first at -20 dBm and then at +10 dBm of available power. BIAS comes from an ideal source at VREF until the buffer exists, and VDDA sits at the corner's supply. The two tones run in one deck, one after the other (alterparam and reset), and each starts as a sine from the operating point. signoff runs the bench at VREF = 1.5 V at each corner through `python3 -m ardent_sizer bench benches/tran.sp expansion_db phase_dev_deg --anode-balance`, so the diode is placed with rs_int = 0 and the current law at the anode is held, as for sparam. The sizer's confirmation run (`ardent-sizer size`) uses the same deck.

- .tran runs with a 5 ps maximum step, and ngspice saves it on the same 5 ps grid (`.options interp`). The linearize command would give the same uniform grid from a finished run, but it reads the end time of the tran command and so extrapolates a run that a breakpoint has paused.
- The run is cut into windows of 48 carrier periods (20 ns, 4000 samples) from the start of the tone. The fundamental of v(RFOUT) and of the source EMF is taken over each window by a DFT at 2.4 GHz, and the gain is 2 v(RFOUT) over the EMF.
- expansion_db is the gain at +10 dBm over the gain at -20 dBm, in dB. phase_dev_deg is the phase of the same ratio, which lies in (-180, 180] degrees.

### Settle rule

After each window the run is paused by a breakpoint and the gain of that window is compared with the one before. The first pair of successive windows whose gains agree within 0.01 dB ends the tone, and its later window gives the figure. A tone has at most 40 windows (800 ns). If no pair agrees, the deck prints neither figure and the bench command fails. The log names the tone and the change in its last window.

The rule can accept a figure that is still drifting. If the gain relaxes with a time constant tau, and two windows of length W differ by d, the figure is still d / (exp(W / tau) - 1) from its end value, or about d tau / W when tau is far above W. Had the anode relaxed with Rb x 2Cb (89 ns at 6 kOhm and 237 ns at 16 kOhm, with Cb = 7.4 pF), a pair just inside 0.01 dB could have been 0.04 dB and 0.11 dB off. Under a steady tone, though, the diodes stay forward biased and the anode relaxes through their small-signal resistance, not through Rb. By hand, 2Cb times that resistance (n = 1.36) in parallel with Rb, plus the two ports in parallel, is 4.4 ns at 125 uA (three anodes, 6 kOhm) and 11 ns at 49 uA (three anodes, 16 kOhm), the currents of the current-law check at tt in the signoff run on 94e96a6. A 20 ns window then leaves about a fifth of d at 16 kOhm and far less at 6 kOhm.

We held the figure at the first agreeing pair to a run of 30 windows that takes the last one, on schematic netlists at VREF = 1.5 V (`pytest -s tests/test_tran.py -k settled_figure` on 94e96a6). One anode with 4 kOhm is the plan's starting point, three anodes with 6 kOhm was the sizer's pick on the commit that made these runs (94e96a6), and 16 kOhm is eight 2 kOhm segments, as the rb_16k fault drew it before added_rb_segments replaced it. Cb is 7.4 pF throughout.

| network | corner | expansion at the first agreeing pair | against 30 windows |
|---|---|---|---|
| one anode, 4 kOhm | tt | 0.8037 dB | 0.0000 dB |
| one anode, 4 kOhm | ss_hot | 0.7381 dB | 0.0000 dB |
| one anode, 4 kOhm | ff_cold | 0.9201 dB | 0.0000 dB |
| one anode, 16 kOhm | tt | 0.2535 dB | +0.0003 dB |
| one anode, 16 kOhm | ss_hot | 0.2383 dB | -0.0002 dB |
| one anode, 16 kOhm | ff_cold | 0.2817 dB | +0.0002 dB |
| three anodes, 6 kOhm | tt | 0.6869 dB | 0.0000 dB |
| three anodes, 6 kOhm | ss_hot | 0.6615 dB | 0.0000 dB |
| three anodes, 6 kOhm | ff_cold | 0.7481 dB | 0.0000 dB |
| three anodes, 16 kOhm | tt | 0.3675 dB | +0.0003 dB |
| three anodes, 16 kOhm | ss_hot | 0.3660 dB | -0.0001 dB |
| three anodes, 16 kOhm | ff_cold | 0.3767 dB | +0.0002 dB |

Both tones settled at their third window in every case, and no case came near the 0.05 dB at which we would count the rule as missed. The weakness remains wherever the anode must recover through Rb alone with the diode off, as on the falling envelope of two tones. Each tone of this bench starts from the operating point after a reset, so only a bench that steps the drive down within one run would need a longer window. The 5 ps step itself moves the pd2nw expansion by 0.001 dB against 0.1 ps ("Diode card against the vertical PNP card", section "Time step").

The tests also hold the rule to a tolerance just above and just below the change at the first agreeing pair (windows 3 and 4), to a count one window short of that pair (no figure), and to a network with Cb of 5 nF (`tests/cases/slow_anode.spice`), which still moves more than 0.01 dB per window after 40 windows and gives no figure. On one anode with 4 kOhm at tt the bench gives 0.8037 dB, against 0.803 dB in "Anode recovery under a two-tone envelope" (section "Results").

### Results

From `signoff run signoff/predistorter_sky130.toml` after `make build` on commit d7c0607, on the extracted netlists at VREF = 1.5 V. The network is the sizer's pick (one 10 um anode, Rb of two 2 kOhm segments, Cb of five 1.85 pF units). The gains are from the run logs of the same run, and every tone settled at its third window.

| corner | gain at -20 dBm | gain at +10 dBm | expansion_db | phase_dev_deg |
|---|---|---|---|---|
| tt | -1.266 dB | -0.465 dB | 0.801 dB | -0.023 deg |
| ss_hot | -1.168 dB | -0.430 dB | 0.738 dB | +0.506 deg |
| ff_cold | -1.429 dB | -0.514 dB | 0.915 dB | -0.534 deg |

The gain expansion row (at least 0.5 dB) passes at all three corners, with 0.24 dB of margin at ss_hot. The sizer's confirmation run in the same `make build` gave 0.732 dB and +0.829 deg at ss_hot, on ideal Rb and Cb at their corner values. The phase deviation stretch row (at most -2 deg) stays unmet, and its sign changes with the corner.

The fault `tests/faults/added_rb_segments.patch` draws Rb with more segments than the sizer picked, the fewest at which the model puts the worst expansion 0.2 dB short of the row. On this pick it draws six 2 kOhm segments (12 kOhm), and the default run of `make variants` on 942acfa catches it on the gain expansion row at 0.302 dB to 0.357 dB, worst at ss_hot. It replaced rb_16k, which drew eight segments on any design (0.244 dB to 0.282 dB on d7c0607) and did not fail the row on a 25 um anode (design review, row B10).

On commit 94e96a6 each tran run took 0.8 s to 0.9 s on one core (extracted netlist at ss_hot, with the current-law check), and a run with an unsettled tone about 1 s. In the signoff run on d7c0607 the four faults took 14 s, drc 6 s and spec 2 s, and each fault rebuilds sizes.json and the cell. The bench does not yet print bias_sag_mv, which waits for pd_buffer to drive BIAS.
