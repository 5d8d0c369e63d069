# pd_buffer on SKY130

pd_buffer is the bias buffer of the predistorter, a two-stage Miller op-amp in unity-gain feedback that drives BIAS of pd_network from VREF. The op-amp sizer writes its devices into `build/sky130/sizes.json` from the ss_hot gm/ID tables, and `make build` writes the xschem schematics of pd_buffer and of the top cell predistorter and netlists them. The figures below are on the schematic. The drawn cells and their figures after extraction are in "predistorter on SKY130".

## Ports

| port | kind | description |
|---|---|---|
| VREF | analog input | bias setting, 0.9 V to 1.5 V, drives the gate of M2 only |
| FB | analog input | inverting input, the gate of M1 |
| BIAS | analog output | drives Rb and Cdec of pd_network |
| VDDA | supply | 1.8 V +-5 % |
| VSS | ground | substrate and every NMOS source |

FB is a port of its own so that the loop bench can open the feedback wire and place its probe there. The top cell joins FB to BIAS, so predistorter keeps the ports RFIN, RFOUT, VREF, VDDA and VSS, and BIAS is an inner net that benches probe as `xdut.bias`.

## Topology

The input pair M1 and M2 is NMOS, because its common mode reaches 1.5 V from a 1.71 V supply. Its tail M5 and every other current source mirror the reference MB, which RREF feeds from VDDA, so the block needs no external reference. The PMOS mirror M3 and M4 needs 0.9 V to 1.1 V of source-gate voltage, which would hold the pair drains near the pair's sources at VREF = 1.5 V. Each pair drain is therefore lifted by a level-shift resistor (RLS1, RLS2) that carries the 2 uA of its own sink (MS1, MS2), so D1 sits 0.4 V above the mirror gate G3 and D2 sits 0.4 V above the output gate G6 at ss_hot. A gate-drain resistor alone would lift nothing, because the gate draws no current. CBYP1 and CBYP2 bypass the two resistors, because each makes a pole with the gate capacitance that it drives.

The second stage is the PMOS common source M6 with the NMOS sink M7. M6 sources the diode current on demand, and M7 keeps it conducting when the network draws little (10 uA to 90 uA at VREF = 0.9 V, from the paper's model). The Miller capacitor CC and its nulling resistor RZ run from D2 to BIAS. Cdec and the network load BIAS, and the sizer compensates for that load.

The mirror is sized for the source-gate voltage of M6, so D1 and D2 sit at the same voltage and both pair devices see one VDS. A step on VDDA then moves both pair currents alike and the mirror cancels it. With the mirror at its own current density instead, D1 sat 0.2 V below D2, M1 ran near its knee, and the DC PSRR was 46 dB at ss_hot and 16 dB in the slow and cold crossing (`python3 studies/buffer/run.py sky130` on 0ab9d25, design review, row B3).

## Sizing

`ardent-sizer size sky130` sizes pd_buffer from the gm/ID tables of `ardent-sizer gmid sky130` (`make tables`). The kit's choices for the buffer (the pair's polarity, the level shifts, the output stage, the lengths, currents, margins and drawn steps below) are data beside the kit table (`BUFFER` in `ardent_sizer/kits/sky130.py`), and the op-amp sizer reads them. The reference is sized first, before the network, so that the network sizer gets a ceiling on the quiescent diode current from the bias_current row.

The same sizer serves a PMOS pair on an NMOS mirror, the plan for SG13G2. It works from the pair's rail, so a PMOS pair is the mirror image of the NMOS pair with VDDA and VSS traded, and its output stage is an NMOS M6 under a class-A PMOS M7 that carries the largest +10 dBm current at the sizing corner and M6's least current. The level shifts are a choice too. `tests/test_opamp.py` holds the mirror image of this buffer, in a made-up kit whose devices trade polarity, to this buffer's operating point and loop node by node, and sizes a PMOS pair with a class-A M7 there. SG13G2's own choices come with its buffer.

The sizer finds its roots (the network model's anode voltage and swing, VGS at a current density, M6's gm/ID) with scipy's brentq. The gm/ID tables keep their own interpolation, because scipy's RegularGridInterpolator took 160 us per lookup against 29 us and could not replace the blend between gm/ID curves. `ardent-sizer size sky130` took 12.1 s to 12.4 s before and 9.3 s to 9.4 s after, with the same drawn sizes.

For SKY130 the steps are:

1. Every NMOS current source is L = 8 um, and one finger carries 2 uA at ss_hot. RREF sets 10 uA at ss_hot.
2. M6 is L = 0.5 um, and its width makes its saturation voltage 50 mV under the 0.21 V across it at ss_hot with VREF = 1.5 V, while it sources the network's +10 dBm current (0.38 mA, from the paper's model) and the 80 uA of M7.
3. The second stage's gain is taken from the tables at ss_hot (20 dB at both VREF points). The first stage must make up the rest of 63 dB, which is the gain row's 60 dB with 3 dB of margin. The sizer tries level shifts of 0.4 V to 0.65 V and lengths of 2 um to 8 um for the pair and the mirror, holds every device 50 mV above its saturation voltage, and keeps the least gate area that reaches the gain.
4. CBYP1 and CBYP2 are three times the gate capacitance that each drives.
5. CC grows by units of 30 um MIM until the small-signal model holds 65 deg of phase margin and 10 dB of gain margin at every corner and both VREF points. RZ puts the zero on the output pole, gm6 / (Cdec + CC).
6. Before it writes `sizes.json`, the sizer checks every device against its saturation voltage at every corner and VREF point, the least loop gain at ss_hot against the row and its margin, and the block's quiescent current against the 1.5 mA row at every corner and VREF point.

The small-signal model is a nodal analysis of pd_buffer with pd_network and Cdec as load, with gm, gds, gmb, cgg and the drain-gate transcapacitance of each device from the tables at the operating point that the sizer estimates. It opens the loop where the bench does and combines voltage and current injection as the bench's Tian probe does.

The plan asked for 46 dB from the first stage alone. The pair sits 0.78 V above its body at VREF = 1.5 V, and with that body bias nfet_01v8 gives a gm/gds of at most about 280 at ss_hot. With the mirror, the tables then give at most 45.5 dB at any practical size, and 46 dB only with a mirror of over a thousand fingers. The sizer therefore holds the sum of both stages with the 3 dB of margin (design review, row 4).

## Devices

From `python3 studies/buffer/run.py sky130` on cf83533, currents at ss_hot and VREF = 1.5 V with no RF:

| device | kind | fingers x W (um) | L (um) | predicted (uA) | ngspice (uA) |
|---|---|---|---|---|---|
| MB | nfet_01v8 | 5 x 4 | 8 | 10.0 | 10.0 |
| M5 | nfet_01v8 | 8 x 4 | 8 | 16.0 | 16.0 |
| M1, M2 | nfet_01v8 | 10 x 4 | 4 | 8.0 | 8.0 |
| M3, M4 | pfet_01v8 | 48 x 4 | 3 | 10.0 | 10.0 |
| MS1, MS2 | nfet_01v8 | 1 x 4 | 8 | 2.0 | 2.0 |
| M6 | pfet_01v8 | 103 x 4 | 0.5 | 286.0 | 286.1 |
| M7 | nfet_01v8 | 40 x 4 | 8 | 81.3 | 81.5 |

| part | device | drawn | value at tt, from the kit's cards |
|---|---|---|---|
| RREF | res_high_po_0p35 | 4 segments of 20.84 um | 86.8 kOhm |
| RLS1, RLS2 | res_high_po_0p35 | 7 segments of 23.64 um each | 171.4 kOhm each |
| RZ | res_high_po_2p85 | 1 segment of 2.16 um | 0.39 kOhm |
| CBYP1 | cap_mim_m3_1 | 7 units of 30 um square | 12.7 pF |
| CBYP2 | cap_mim_m3_1 | 2 units of 30 um square | 3.6 pF |
| CC | cap_mim_m3_1 | 4 units of 30 um square | 7.3 pF |

The SKY130 fingers are 4 um wide, because both FET cards have a W bin edge at 5 um, where ngspice's tie-break would take the other card than a finger a hair wider (design review, row B6).

## Current budget

From the same run, in one .op of predistorter at ss_hot, VREF = 1.5 V, with no RF:

| branch | current (uA) |
|---|---|
| reference, MB | 10.0 |
| tail, M5 | 16.0 |
| level-shift sinks, MS1 and MS2 | 4.0 |
| output sink, M7 | 81.5 |
| pd_network from BIAS (M6 less M7) | 204.6 |
| total from VDDA | 316.2 |

The row's limit is 1.5 mA. At +10 dBm the network draws about 0.38 mA from BIAS, which M6 sources with M7 still conducting.

Every current source but M6 copies MB, so the block draws MB's current times the fingers of MB, M5, MS1, MS2 and M7 besides the network's own current, which M6 carries. Before the network is sized, the sizer takes that copy at every corner with RREF drawn at the corner's resistance, and hands the network sizer the rest of the row as a ceiling on the quiescent diode current: 1.333 mA, least at ff_cold, where the reference runs fastest. The chosen network draws at most 0.205 mA (ss_hot, VREF 1.5 V). Both figures are in `sizes.json` under `predicted` (`ardent-sizer size sky130` on e0f63e1). The ceiling leaves out the mirrors' VDS, so the sized block is held to the row itself as well.

## Predicted against ngspice

The sizer's loop gain against the loop bench (`benches/loop.sp`) on the schematic, from the same run:

| point | predicted DC gain (dB) | ngspice (dB) | predicted phase margin (deg) | ngspice (deg) |
|---|---|---|---|---|
| tt, VREF 0.9 V | 66.03 | 66.04 | 70.8 | 69.9 |
| tt, VREF 1.5 V | 67.41 | 67.41 | 73.8 | 73.1 |
| ss_hot, VREF 0.9 V | 64.81 | 64.86 | 74.6 | 73.8 |
| ss_hot, VREF 1.5 V | 64.03 | 64.13 | 76.3 | 75.7 |
| ff_cold, VREF 0.9 V | 69.60 | 69.60 | 66.5 | 65.4 |
| ff_cold, VREF 1.5 V | 68.66 | 68.68 | 71.8 | 71.1 |

The gain agrees within 0.1 dB and the margin within 1.1 deg at every point, inside the 1 dB and 5 deg that tt must hold. Without the drain-gate transcapacitance the model's margin came out 5 deg to 6 deg high (design review, row B7). At tt and VREF = 1.5 V the loop bench's gain is -35 dB where its phase passes -180 deg, and the model predicts 30 dB to 38 dB of gain margin over the six points.

## Results on the schematic

`signoff run signoff/predistorter_sky130.toml` on cf83533, before the layout existed, judged each buffer row on the schematic (its ROW/schematic item) at tt, ss_hot and ff_cold. Every row holds.

| row | worst on the schematic | limit |
|---|---|---|
| buffer_dc_gain | 64.13 dB at ss_hot, VREF 1.5 V | at least 60 dB |
| phase_margin | 65.4 deg at ff_cold, VREF 0.9 V | at least 55 deg |
| psrr_dc | 65.7 dB at ss_hot, VREF 1.5 V | at least 60 dB |
| psrr_dc_mismatch | 72.6 dB at tt, VREF 1.5 V, sample 8 of 10 | at least 60 dB |
| bias_current | 0.332 mA at ff_cold, VREF 1.5 V | at most 1.5 mA |
| bias_error | 0.35 mV at ff_cold, VREF 0.9 V | at most 20 mV |
| bias_error_mismatch | 1.32 mV at tt, VREF 0.9 V, sample 10 of 10 | at most 20 mV |
| psrr_1mhz (stretch) | 7.4 dB at ss_hot, VREF 1.5 V, missed | at least 30 dB |
| bias_sag (goal) | -0.62 mV at ss_hot, VREF 1.5 V | -20 mV to 20 mV |

At 1 MHz the supply reaches BIAS through the gate capacitance of the wide M6 and through CC, and the loop gain there is only about 10 dB, so the stretch row is missed. bias_sag is negative because the mean of BIAS rises slightly at +10 dBm.

With the buffer driving BIAS the predistorter keeps the expansion of the network on its ideal bias. From `python3 studies/buffer/run.py sky130` on cf83533 (`benches/tran_top.sp`, VREF = 1.5 V):

| corner | expansion_db | phase_dev_deg | bias_sag_mv |
|---|---|---|---|
| tt | 0.799 | +0.31 | -0.97 |
| ss_hot | 0.732 | +0.83 | -0.62 |
| ff_cold | 0.916 | -0.16 | -0.29 |

## Headroom crossings

Finding 3 of the design review asks for the slow and cold crossing at VREF = 1.5 V before the corners count as closed. `python3 studies/buffer/run.py sky130` on cf83533 runs it as ss_cold (process ss, 1.71 V, -40 C, resistors and capacitors high) beside ss_hot, on the schematic:

| point | dc_gain_db | phase_margin_deg | psrr_dc_db | ibias_ma | bias_error_mv |
|---|---|---|---|---|---|
| ss_hot, VREF 1.5 V | 64.13 | 75.7 | 65.7 | 0.316 | 0.00 |
| ss_cold, VREF 1.5 V | 64.88 | 74.3 | 71.3 | 0.243 | 0.09 |

The study took 14 s on 2 cores. The other crossings of the plan (fast and hot at low supply, passives against transistors) belong to `make crossings` and stay open under `study:crossings`.
