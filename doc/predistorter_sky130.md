# predistorter on SKY130

predistorter is the block that our users place ahead of their power amplifier: pd_network between the RF ports and pd_buffer driving its BIAS from VREF. `make build` draws both cells from `build/sky130/sizes.json` with the project's own klayout.db primitives, places them in the top cell, and writes the GDS of each cell and the LEF of the top cell into `build/sky130/`. No kit cell or kit PCell is placed.

## Ports

| port | kind | layer in the top cell | description |
|---|---|---|---|
| RFIN | RF input | metal 3 | 50 ohm, the bottom plate landing of Cb1 on the west side |
| RFOUT | RF output | metal 3 | 50 ohm, the bottom plate landing of Cb2 on the east side |
| VREF | analog input | metal 3 | bias setting, 0.9 V to 1.5 V, the top of its riser between the two cells |
| VDDA | supply | metal 3 | 1.8 V +-5 %, the bar across the tops of its three risers between the two cells |
| VSS | ground | metal 3 | the drop from Cdec's bottom plate onto the bar of the buffer's VSS risers |
| BIAS | labelled net | metal 4 | the drop from Cdec's top plate onto the buffer's BIAS and FB risers |

BIAS is labelled but is no pin, so the LEF (`build/sky130/predistorter.lef`) holds the five ports and puts the rest of the metal under OBS.

## Floorplan

The network sits on top, with Cb1 and Cb2 side by side at its north edge, so the RF ports are on the block's west and east sides near its top. The diode with its substrate ring and Rb hang below the RF path, and Cdec is the southmost part of the network, between the RF path and the buffer. The buffer is placed 6 um south of the network. Cdec's top plate comes down in metal 4 onto the BIAS and FB risers of the buffer, and its bottom plate comes down in metal 3 onto the VSS riser, so the feedback wire and the ground of both cells meet at Cdec.

pd_buffer is drawn in rows around a channel:

- Every MOS is split into units of at most 60 um of fingers, and each unit is one `mos_fingers` cell (4 um fingers with shared diffusion, the source stripes joined in metal 1 below the diffusion, the drains in a metal 2 bar across it, the gates in a contacted poly strap under a metal 1 bar, and a body tap bar at the bottom that is one piece with the source bar where the source is the body).
- The resistor strings (RREF, RLS1, RLS2, RZ) are turned on their side and lead the n rows, followed by the NMOS units. The PMOS units fill the p rows, mirrored so that their gates face the channel, under one n-well.
- The channel holds one metal 2 track per net. Every unit port rises to its net's track on metal 3 risers of its own, each riser at least 0.68 um from every other, so no riser crosses another net's metal on its layer. A terminal gets as many risers as its current needs (below).
- A closed `guard_ring` (p+ tap, contacts, li and metal 1) encloses both row groups 1 um away. The VSS track runs across the ring's west and east sides, and a via array on each side ties the ring to it.
- The MIM banks (CBYP1, CBYP2, CC) sit south of the ring, their bottom plates rising in metal 3 and their top plates in metal 4 to the tracks. The ports rise in metal 3 from their tracks to 3 um past the ring's north side, in the middle of the cell, each in a window of its own in the order VREF, FB, BIAS, VDDA, VSS. A bar joins the tops of a port's risers and carries its label.

From `make build` on the commit of the sign-off run below:

| cell | size (um) | drawn |
|---|---|---|
| pd_network | 191.8 x 109.4 | one 10 um anode, Rb 2 x 3.125 um of res_high_po_0p69, Cb 5 + 5 units of 30.26 um, Cdec 2 units of 29.85 um |
| pd_buffer | 219.9 x 131.9 | 25 units in 4 n rows and 3 p rows, 13 tracks, 93 risers, 274 gate fingers |
| predistorter | 232.9 x 247.2 | both |

## Antenna rules

`make antenna`, also run by `make test`, holds every gate net of pd_buffer and predistorter to the kit's antenna rules ("Antenna check"). No net breaks them, and the worst margin is 54.4, on the poly of the gates of M6.

## Guard ring check

`make guard_ring`, run by `make test` after the build, fails unless a closed p+ ring with closed metal 1 encloses every MOS gate ("Guard ring check"). It found all 274 gates of pd_buffer and of predistorter inside one closed ring on VSS, the nearest 1.445 um from its inner edge.

## Sign-off after extraction

`signoff run signoff/predistorter_sky130.toml` on 7115cce ended SIGNOFF PASS. drc (KLayout and Magic's full rules), lvs (pins and sizes of all three cells, the top cell flattened with no black box), pex ("c") and lef pass. Every binding row is judged on extracted netlists at tt, ss_hot and ff_cold, and the two mismatch rows (psrr_dc_mismatch and bias_error_mismatch) at tt alone, where signoff draws its ten samples:

- insertion_loss, gain_expansion, psrr_dc, bias_current and bias_error on the whole predistorter, with its own buffer driving BIAS (benches `sparam_top.sp`, `tran_top.sp`, `psrr.sp` and `op.sp`);
- buffer_dc_gain and phase_margin on the extracted pd_buffer, with the network's schematic netlist as load in `loop.sp`, because signoff hands a command bench one cell. The review of the buffer found that the extracted pd_network in its place moves the margin by at most 0.12 deg.

| row | worst after extraction | limit |
|---|---|---|
| insertion_loss | 1.547 dB at ff_cold, VREF 1.5 V | at most 2 dB |
| gain_expansion | 0.737 dB at ss_hot, VREF 1.5 V | at least 0.5 dB |
| buffer_dc_gain | 64.16 dB at ss_hot, VREF 1.5 V | at least 60 dB |
| phase_margin | 64.70 deg at ff_cold, VREF 0.9 V | at least 55 deg |
| psrr_dc | 65.76 dB at ss_hot, VREF 1.5 V | at least 60 dB |
| psrr_dc_mismatch | 72.54 dB at tt, VREF 1.5 V, sample 4 of 10 | at least 60 dB |
| bias_current | 0.333 mA at ff_cold, VREF 1.5 V | at most 1.5 mA |
| bias_error | 0.35 mV at ff_cold, VREF 0.9 V | at most 20 mV |
| bias_error_mismatch | 1.22 mV at tt, VREF 1.5 V, sample 1 of 10 | at most 20 mV |
| phase_deviation (stretch) | +0.51 deg at ss_hot, VREF 1.5 V, missed | at most -2 deg |
| psrr_1mhz (stretch) | 6.97 dB at ss_hot, VREF 1.5 V, missed | at least 30 dB |
| bias_sag (goal) | -0.80 mV at ss_hot, VREF 1.5 V | -20 mV to 20 mV |

Every row is signed off on the pd2nw_05v5 card that the specification names. The kit's vertical PNP card of the same junction carries a 615 ps transit time that the diode card lacks. On the extracted pd_network at tt, with BIAS held by an ideal source, that card gives 7.078 dB of loss at VREF = 1.5 V, where the diode card gives 1.363 dB, and 2.180 dB at 0.9 V. Both are past the 2 dB limit ("Diode card against the vertical PNP card", section "Model uncertainty on the rows").

Magic extracts 1343 fF of wiring capacitance in pd_network, 2799 fF in pd_buffer and 4141 fF in predistorter. The two stretch rows are missed as on the schematic. The ripple path behind psrr_1mhz is the subject of the supply-ripple step.

The network's rows on the whole block agree with the same benches on pd_network alone with an ideal bias source, which the earlier configuration ran: insertion_loss 1.5471 dB against 1.5468 dB and gain_expansion 0.7374 dB against 0.7375 dB, both at their worst point.

The mismatch rows use the kit's mismatch model, which knows nothing of placement (see "Not checked").

## Predicted against extracted

The sizer's predictions (the paper's model for loss and expansion, the op-amp sizer's nodal model for gain and margin) against the figures of the run above (`python3 studies/prediction/extracted.py sky130` on the values of that run):

| row | corner | VREF | predicted | extracted | difference |
|---|---|---|---|---|---|
| insertion_loss | tt | 0.9 V | 0.444 dB | 0.568 dB | -0.124 dB |
| insertion_loss | tt | 1.5 V | 1.215 dB | 1.331 dB | -0.116 dB |
| insertion_loss | ss_hot | 0.9 V | 0.579 dB | 0.701 dB | -0.121 dB |
| insertion_loss | ss_hot | 1.5 V | 1.086 dB | 1.203 dB | -0.116 dB |
| insertion_loss | ff_cold | 0.9 V | 0.319 dB | 0.446 dB | -0.127 dB |
| insertion_loss | ff_cold | 1.5 V | 1.431 dB | 1.547 dB | -0.116 dB |
| gain_expansion | tt | 1.5 V | 0.801 dB | 0.800 dB | +0.001 dB |
| gain_expansion | ss_hot | 1.5 V | 0.732 dB | 0.737 dB | -0.005 dB |
| gain_expansion | ff_cold | 1.5 V | 0.922 dB | 0.915 dB | +0.007 dB |
| buffer_dc_gain | tt | 0.9 V | 66.03 dB | 66.05 dB | -0.02 dB |
| buffer_dc_gain | tt | 1.5 V | 67.41 dB | 67.43 dB | -0.02 dB |
| buffer_dc_gain | ss_hot | 0.9 V | 64.81 dB | 64.84 dB | -0.03 dB |
| buffer_dc_gain | ss_hot | 1.5 V | 64.03 dB | 64.16 dB | -0.13 dB |
| buffer_dc_gain | ff_cold | 0.9 V | 69.60 dB | 69.64 dB | -0.04 dB |
| buffer_dc_gain | ff_cold | 1.5 V | 68.66 dB | 68.71 dB | -0.05 dB |
| phase_margin | tt | 0.9 V | 70.8 deg | 69.2 deg | +1.6 deg |
| phase_margin | tt | 1.5 V | 73.8 deg | 72.4 deg | +1.3 deg |
| phase_margin | ss_hot | 0.9 V | 74.6 deg | 73.1 deg | +1.6 deg |
| phase_margin | ss_hot | 1.5 V | 76.3 deg | 75.0 deg | +1.3 deg |
| phase_margin | ff_cold | 0.9 V | 66.5 deg | 64.7 deg | +1.8 deg |
| phase_margin | ff_cold | 1.5 V | 71.8 deg | 70.5 deg | +1.3 deg |

The model has no wiring, so it predicts about 0.12 dB less loss than the extracted block at every point (the MIM bottom plates and the metal 4 over metal 3 of the RF path, "pd_network on SKY130"). The margin comes out 1.3 deg to 1.8 deg high, against 0.7 deg to 1.1 deg on the schematic, because the buffer's wiring adds to the nodes that the model holds. Both stay inside the 1 dB and 5 deg that the plan asks of the predictions at tt. The loss has no margin of its own in the sizer, which the variant with a 28 um anode shows ("Network faults on variant specifications").

## Faults

Each is a patch in `tests/faults/` that signoff applies to a copy and rebuilds with `make build`. From the run above:

| fault | what the patch does | caught by |
|---|---|---|
| miller_tenth | CC drawn at a tenth of its capacitance, in the schematic and the layout | spec:phase_margin, 26.5 deg at ff_cold, VREF 0.9 V |
| rb_short_lvs | a metal 1 strap across the ends of the Rb string in pd_network | lvs of pd_network (and of predistorter) |
| rb_short_current | the same patch | spec:bias_current, 17.8 mA at ff_cold, VREF 1.5 V |
| guard_ring_removed | pd_buffer drawn without its guard ring | `make guard_ring`: "no closed p+ ring" |
| cb_tenth | Cb units drawn at a tenth | spec:insertion_loss, 7.25 dB |
| larger_anodes | anodes grown until the model misses loss by 0.5 dB | spec:insertion_loss, 2.90 dB |
| added_rb_segments | Rb segments added until the model misses expansion by 0.2 dB | spec:gain_expansion, 0.304 dB |
| cj_cb_swap | Cj and Cb swapped in equation (1) | the equation (1) against .ac test |

miller_tenth and rb_short follow the drawn design, because they take a tenth of whatever CC the sizer chose and short whichever string the network drew. Under the Rb short the anode is BIAS, and the current law at the anode is held over every branch there (below), so the op bench gives its figure rather than failing.

## Current law at the anode on the top cell

The extraction of predistorter is flat, so the bench command can't open the network on its own. There it places a 0 V source between the anode net and every other branch that can carry DC there (Rb's segment, a resistor, a MOS drain or source), and holds two currents against the diodes' junction current within 1 %:

- what all those branches feed the anode, which catches a DC point whose current law breaks inside the diode (design review, row B1);
- what Rb feeds it alone, which catches any other DC path at the anode, as the bias source's current does on pd_network alone.

Under the Rb short the buffer's output devices sit on the anode net, the anode is BIAS, and only the first is held. An element whose kind the check can't read fails it. In the op run at tt with VREF = 1.5 V Rb fed 174.32 uA and the junctions took 174.32 uA at an anode of 0.8037 V. Rb of 3999.9 ohm between 1.5 V and that anode gives 174.08 uA by hand.

## Risers for the current

Each cut of a riser is held to half of the average current that the kit's technology LEF gives for it, because the kit states its limits at Tj = 90 C and the block is specified to 125 C. That is 0.145 mA for a riser from a metal 1 bar (via at 0.29 mA) and 0.24 mA for one from a metal 2 bar or a port's track (via2 at 0.48 mA). The currents are the sizer's largest over the six points, with the network's rise at +10 dBm added to M6 and to the supply (design review, row L2):

| terminal | largest current (mA) | risers | per riser (mA) |
|---|---|---|---|
| M6, each of two units, source | 0.274 | 2 | 0.145 |
| M6, each of two units, drain | 0.274 | 2 | 0.24 |
| port BIAS | 0.418 | 2 | 0.24 |
| port VDDA | 0.588 | 3 | 0.24 |
| port VSS | 0.588 | 3 | 0.24 |

Every other terminal carries under 0.13 mA and has one riser. The metal 1 and metal 2 bars are 0.5 um wide, which the LEF's 2.8 mA/um allows 0.7 mA at half, and the metal 3 risers 0.33 um (1.1 mA at half).

## Time

The extracted top cell holds every finger as a transistor of its own, 274 in all, where the schematic has ten devices with nf. One tran_top run at ss_hot took 104 s on one core, so the tran bench's guard is 400 s. The sign-off run above took 381 s: lock 0.4 s, drc 21.8 s, lvs 3.2 s, pex 3.0 s, lef 1.5 s, spec 108.1 s and faults 272.0 s, most of it the tran runs of the whole block.

## Not checked

- Wire resistance. signoff extracts capacitance only ("c"). In one "rc" extraction of the review, Magic put 35.8 ohm between the diode's cathode terminal and VSS, and with that resistor in the "c" netlist the expansion at ss_hot with VREF = 1.5 V fell to 0.631 dB and the loss at ff_cold to 1.332 dB (design review, row L3). The row still holds there. How much of the anode current crosses the well rather than leaving through the substrate is part of the card uncertainty of row B2, so we carry this figure with that uncertainty, which lies on the insertion loss as well as on the expansion (above). An "rc" run of the tran bench ran past its 400 s guard.
- Matching by placement. M1 and M2 stand side by side, and M3 and M4 in different rows, with no common centroid and no dummies, so gradients across the die are not covered by the mismatch rows (design review, row L6).
- IR drop, which needs the wire resistance above.
