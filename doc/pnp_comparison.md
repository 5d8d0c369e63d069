# Diode card against the vertical PNP card

The SKY130 network places one 10 um square p+/n-well diode (sky130_fd_pr__diode_pd2nw_05v5, area = 100, perim = 40) in shunt at the anode A, between Cb1 and Cb2 (7.4 pF each), and feeds it from BIAS through Rb = 4 kOhm. At VREF = 1.5 V the diode carries about 0.17 mA. As the drive rises it rectifies, A falls and the network loses less, so the gain expands.

The forward-biased p+ anode is also the emitter of the vertical PNP formed with the n-well (base) and the p-substrate (collector), as row B2 of the design review notes. The kit describes this junction twice, and the two cards disagree at 2.4 GHz. The pd2nw_05v5 card has no transit time, while sky130_fd_pr__pnp_05v5_W3p40L3p40 carries tf = 615 ps (and rc = 100 ohm) in its model. Sign-off stays on pd2nw_05v5, which the specification names. This note keeps the difference as a model uncertainty on the insertion-loss and gain-expansion rows.

## What a difference would mean

This section was written before any run of the study.

The loss is set by the admittance that the junction places at A, against the 39 mS that the two 50 ohm ports give there through Cb. The pd2nw card adds the junction conductance (I / (n Vt), about 5 mS at 0.17 mA with n = 1.36) and a junction capacitance of about 0.15 pF (2 mS). The pnp card adds a diffusion capacitance tf x I / Vt, about 4 pF at 0.17 mA. At 2.4 GHz its susceptance is 2 pi f tf = 9.3 times the junction conductance, about 60 mS. From this admittance alone we expect, by hand:

| row | pd2nw card | pnp card |
|---|---|---|
| insertion loss, VREF = 1.5 V | about 1.3 dB | about 7 dB |
| insertion loss, VREF = 0.9 V | below 1 dB | near 2 dB |
| gain expansion | as signed off | larger by most of the extra loss |
| phase deviation | near 0 degrees | positive, several degrees |

If the real device behaves like the pnp card, the rows move as follows.

- Insertion loss rises, and it is the row at risk. At VREF = 1.5 V it would fail the 2 dB limit by several dB. At VREF = 0.9 V the diode carries about a quarter of the current, so the diffusion capacitance and the rise are smaller, and the row is marginal there.
- Gain expansion grows. The card holds the diffusion charge quasi-static, so it follows the current and its susceptance falls with the drive exactly as the conductance does. At +10 dBm both cards leave A lightly loaded and the gains come close, while at -20 dBm the pnp card loses several dB more. The 0.5 dB row is not at risk, but the network would expand far more than it is sized for, which is a mismatch to the amplifier rather than a failed row.
- Phase deviation turns positive by several degrees, because the capacitive part of the shunt admittance falls with the drive and the output phase advances. The stretch row (at most -2 degrees) moves further out of reach.
- Substrate resistance in the collector should barely move the small-signal loss, because with the base at VSS the emitter admittance is set by the base-emitter junction and its charge. Under drive the collector current raises the collector above the n-well and can forward-bias the base-collector junction at the current peaks. We do not predict which way this moves the expansion.

The pnp card with tf = 0 isolates the transit time. It should land close to the pd2nw card, with the difference set by the ideality (nf = 1 against n = 1.36) and the base resistance.

## Testbench

`studies/pnp_comparison/run.py` builds the network with `make build`, extracts it with `signoff extract` into `build/studies/pnp_comparison/signed_off/extracted`, and runs the deck `studies/pnp_comparison/single_tone.sp` through the project's runner (`ardent_sizer/spice.py`). Every run has its own folder under `build/studies/pnp_comparison/`, named network/variant/level below, one ngspice thread and a fixed seed, and two runs go at once.

- Extracted pd_network at tt, 27 C, with the corner header that `kit.corner_header` gives and the runner's DC counts.
- BIAS is an ideal source at VREF = 1.5 V. The ports are 50 ohm.
- Every pd2nw_05v5 is placed with rs_int = 0 by `spice.without_series_term` (design review, B1).
- The pnp variants replace the diode with separate instances of sky130_fd_pr__pnp_05v5_W3p40L3p40, emitter at A and base and collector at VSS. Rsub, where used, is one resistor from all collectors to VSS.
- The small-signal loss comes from `.ac` at 2.4 GHz as in `benches/sparam.sp`. The same deck repeats it at VREF = 0.9 V.
- The single tone is a sine from the 50 ohm source at -20 dBm and +10 dBm available power. `.tran` runs with a 0.2 ps maximum step and is linearized to 0.2 ps. After 240 carrier periods (100 ns), two windows of 24 periods are saved. The fundamental of v(RFOUT) is taken over each window, and the gain is 2 v(RFOUT) over the source EMF.
- A figure is refused unless the two windows agree within 0.01 dB. The worst change in any run was 0.0002 dB and 0.0003 degrees.
- Expansion is the gain at +10 dBm minus the gain at -20 dBm, and the phase deviation is the phase at +10 dBm minus the phase at -20 dBm, both from the second window.

### Equal emitter area

A 3.4 um emitter is 11.56 um^2, so the 100 um^2 anode equals 8.65 units. We place 9 units (104.04 um^2). For a fair comparison we also run pd2nw_05v5 with the geometry of those nine squares (area = 104.04, perim = 122.4). The perimeter matters because the card's sidewall term (jsw) sets most of the diode's saturation current.

### Transit time at zero

ngspice copies the card's model into each instance of the subcircuit and names the copy after it, for example `xdut.xq1:sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model` (found with `listing expand` and `showmod all`). The tf = 0 variants set every copy with `altermod <copy> tf = 0` ahead of the operating point. No copy of the card is made. Every pnp run reads tf back from each copy and prints the mean, and the base-emitter capacitance at A (cpi, summed over the units) drops from 4.04 pF to 0.14 pF.

Note that an altermod with a wrong model name prints only "No matching instances or models" and the run goes on, so the readback of tf is the check.

### Time step

The diode card's figures do not move with the step, but the pnp card's diffusion charge needs a far finer one. The study repeats three rows at 5, 1, 0.5 and 0.1 ps (runs `<network>/<variant>/step_<step>ps`).

| run | step | expansion | against 0.2 ps | phase deviation |
|---|---|---|---|---|
| signed_off/pd2nw | 5 ps | 0.805 dB | -0.001 dB | -0.078 deg |
| signed_off/pd2nw | 0.1 ps | 0.806 dB | 0.000 dB | -0.084 deg |
| signed_off/pnp9 | 5 ps | 5.735 dB | +0.151 dB | +18.427 deg |
| signed_off/pnp9 | 1 ps | 5.632 dB | +0.048 dB | +18.332 deg |
| signed_off/pnp9 | 0.1 ps | 5.585 dB | 0.000 dB | +18.410 deg |
| ten_anodes/pnp86 | 5 ps | 5.803 dB | -0.445 dB | +22.289 deg |
| ten_anodes/pnp86 | 1 ps | 6.211 dB | -0.037 dB | +24.220 deg |
| ten_anodes/pnp86 | 0.5 ps | 6.234 dB | -0.014 dB | +24.429 deg |
| ten_anodes/pnp86 | 0.1 ps | 6.258 dB | +0.010 dB | +24.625 deg |

At 0.2 ps the pnp expansion is within 0.01 dB of the 0.1 ps figure, and the phase within 0.07 degrees. The 5 ps step of the anode recovery study is adequate for the diode card only.

## Results

Signed-off network, tt, VREF = 1.5 V (runs under `signed_off/`). The anode voltage, diode current and capacitance at A are at the operating point. The loss at 0.9 V is the same `.ac` at VREF = 0.9 V.

| variant | run | anode | diode current | C at A | loss | loss at 0.9 V | gain at -20 dBm | gain at +10 dBm | expansion | phase deviation |
|---|---|---|---|---|---|---|---|---|---|---|
| pd2nw, 10 um anode (signed off) | pd2nw | 0.8037 V | 0.1743 mA | 0.148 pF | 1.363 dB | 0.598 dB | -1.297 dB | -0.491 dB | 0.806 dB | -0.084 deg |
| pd2nw, nine 3.4 um squares | pd2nw_matched | 0.7677 V | 0.1833 mA | 0.163 pF | 1.421 dB | 0.656 dB | -1.353 dB | -0.503 dB | 0.850 dB | -0.073 deg |
| pnp, 9 units | pnp9 | 0.7598 V | 0.1853 mA | 4.041 pF | 7.078 dB | 2.180 dB | -6.875 dB | -1.291 dB | 5.584 dB | +18.373 deg |
| pnp, 9 units, tf = 0 | pnp9_tf0 | 0.7598 V | 0.1853 mA | 0.144 pF | 1.694 dB | 0.729 dB | -1.563 dB | -0.506 dB | 1.058 dB | -0.856 deg |

The hand estimates hold. The pnp card raises the loss by 5.7 dB at 1.5 V, and at 0.9 V it takes the loss to 2.18 dB, over the 2 dB limit as well. At +10 dBm the two cards' gains are 0.80 dB apart, so the expansion rises by 4.8 dB. The phase deviation turns positive by 18 degrees.

With the transit time removed the pnp card is close to the area-matched diode. The remaining 0.27 dB of loss and 0.21 dB of expansion come from the pnp's ideal junction law (nf = 1 against n = 1.36), which gives more conductance at the same current, and from its base resistance.

Note that the pnp card already expands at -20 dBm. Its gain there is 0.20 dB above the `.ac` figure, against 0.07 dB for the diode card, so the expansion from small signal is larger than the row's figure by about that much.

### Substrate resistance

Rsub in the collectors of the 9 units (runs `signed_off/pnp9_rsub<ohms>`, and `signed_off/pnp9` for 0 ohm). One value can be run alone with `--rsub OHMS`.

| Rsub | loss | expansion | phase deviation | anode at +10 dBm |
|---|---|---|---|---|
| 0 ohm | 7.078 dB | 5.584 dB | +18.373 deg | 0.1777 V |
| 30 ohm | 7.074 dB | 5.554 dB | +18.175 deg | 0.1831 V |
| 100 ohm | 7.061 dB | 5.527 dB | +17.957 deg | 0.1865 V |
| 300 ohm | 7.006 dB | 5.454 dB | +17.608 deg | 0.1920 V |
| 1000 ohm | 6.904 dB | 5.357 dB | +17.760 deg | 0.1939 V |

The substrate ring of pd_network gives an estimate of 12 ohm for the lateral path to the ring and about 170 ohm with the spread under the well (doc/pd_network_sky130.md). Both ends were run alone, with `--rsub 12` and `--rsub 170` on commit fb9a30d (13 s each).

| Rsub | loss | expansion | phase deviation | anode at +10 dBm |
|---|---|---|---|---|
| 12 ohm | 7.077 dB | 5.576 dB | +18.307 deg | 0.1791 V |
| 170 ohm | 7.044 dB | 5.500 dB | +17.782 deg | 0.1890 V |

The small-signal loss barely moves (0.17 dB at 1 kOhm). The expansion falls as Rsub rises, by 0.06 dB at 100 ohm and 0.23 dB at 1 kOhm, and the anode stays higher under drive (0.178 V to 0.194 V). Up to 1 kOhm, Rsub is a second-order term next to the transit time.

### Ten-anode check

The ten-anode network (anode_count = 10) is built and extracted the same way, and the pnp replaces it with the review's 86 units (994 um^2). Runs are under `ten_anodes/`.

| variant | run | loss | review | expansion | review |
|---|---|---|---|---|---|
| pd2nw, 10 anodes | pd2nw | 2.864 dB | 2.86 dB | 1.390 dB | 1.38 dB |
| pnp, 86 units | pnp86 | 8.970 dB | 8.97 dB | 6.248 dB | 6.16 dB |
| pnp, 86 units, tf = 0 | pnp86_tf0 | 3.093 dB | 3.09 dB | 1.499 dB | 1.50 dB |
| pnp, 86 units, Rsub = 100 ohm | pnp86_rsub100 | 8.948 dB | | 6.114 dB | |

Every loss matches the review, and so do both expansions without transit time. The pnp expansion is 0.09 dB above the review's. The step check places the review's 6.16 dB between our 5 ps (5.80 dB) and 1 ps (6.21 dB) figures, and we take the difference to be the step of the review's scratch deck, which we do not know. With 100 ohm in the collectors the expansion falls by 0.13 dB, not by about 0.5 dB as in the review. We cannot say where that difference comes from without the review's deck.

The phase deviations of the ten-anode network are +5.37 degrees (pd2nw), +24.56 degrees (pnp) and +2.61 degrees (pnp, tf = 0).

### Against the anode recovery study

The steady single tone of "Anode recovery under a two-tone envelope" at 4 kOhm gives 0.803 dB of expansion, and our signed-off pd2nw run gives 0.806 dB, so the two simulations agree within 0.003 dB. The gains themselves differ by about 0.08 dB (-1.215 dB and -0.412 dB there, against -1.297 dB and -0.491 dB here). That study runs the schematic without Cdec at a 5 ps step. The step accounts for under 0.01 dB here, so we attribute the offset to the extracted wiring capacitance at the ports, which we have not checked by a run. The operating points agree (0.8037 V in both, 0.1741 mA against 0.1743 mA).

## Model uncertainty on the rows

On the signed-off network at tt and VREF = 1.5 V the two cards bound the rows as follows.

| row | limit | pd2nw card (signed off) | pnp card | pnp card, tf = 0 |
|---|---|---|---|---|
| insertion loss, 1.5 V | at most 2 dB | 1.363 dB | 7.078 dB | 1.694 dB |
| insertion loss, 0.9 V | at most 2 dB | 0.598 dB | 2.180 dB | 0.729 dB |
| gain expansion | at least 0.5 dB | 0.806 dB | 5.584 dB | 1.058 dB |
| phase deviation (stretch) | at most -2 deg | -0.084 deg | +18.373 deg | -0.856 deg |

- The insertion-loss row carries the risk. Its margin on the signed-off card is 0.64 dB, while the pnp card adds 5.7 dB at 1.5 V and 1.6 dB at 0.9 V, of which its transit time accounts for 5.4 dB and 1.5 dB. The junction law without transit time adds 0.27 dB (area-matched), which the margin covers.
- The gain-expansion row is met by every variant. The pnp card moves it up, and substrate resistance takes back at most 0.23 dB of that. The risk is over-expansion against the amplifier, not a failed row.
- The phase deviation stretch row is not met by any variant.

The card holds the diffusion charge quasi-static (ptf = 0), and at 2.4 GHz it works at nine times 1/(2 pi tf) = 259 MHz, so it probably overstates the susceptance of the real junction. The two cards therefore bracket the device, and nothing in this study can place it between them. We keep the loss row as signed off on pd2nw_05v5 with this uncertainty on it until a measured or RF-characterised model of the junction is available.

## Not run

- Corners other than tt, temperatures other than 27 C, and the schematic netlist of the one-anode network.
- The bias buffer and its output impedance. BIAS is an ideal source here.
- Substrate resistance with the pnp at tf = 0, and any sweep of Rsub on the ten-anode network beyond 100 ohm.
- Drive levels between -20 dBm and +10 dBm, so the gain curve between them is not shown.

## Reproducing

```
python3 studies/pnp_comparison/run.py
python3 studies/pnp_comparison/run.py --rsub 220    # one substrate resistance alone
```

The full study makes 48 ngspice runs, two at once, and took 364 s on commit 72cc02c. The figures above come from that run. A rerun on commit 0a0cca9, with the substrate ring drawn and the runner's rewrite reading continuation lines, took 399 s and moved no figure by more than 0.001 dB or 0.006 degrees. It prints every table above and writes `build/studies/pnp_comparison/results.json`.
