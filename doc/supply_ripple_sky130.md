# Supply ripple on SKY130

Digital ripple on VDDA reaches BIAS through the bias buffer, moves the diode current through Rb and so modulates the gain of pd_network. A sine of the ripple frequency on VDDA therefore puts two sidebands on the 2.4 GHz tone, one at each side, at the ripple frequency's distance. The sizer predicts them for 10 mV peak of ripple at 100 kHz, 1 MHz and 10 MHz, at every locked corner and both VREF ends, prints the table (`ardent-sizer size sky130`, or `ardent-sizer ripple sky130` from `sizes.json`) and writes it into `sizes.json` under `ripple`. `make ripple` holds the prediction against a transistor-level run of the extracted top cell.

## Mechanism

M6 sources BIAS from VDDA. For BIAS to stay still, the loop must move the gate of M6 with VDDA, so that its source-gate voltage, and with it the current into the load, does not change. Above the loop's dominant pole the first stage can't do so, because CC holds D2 and, through CBYP2, the gate of M6 against BIAS. The share of the ripple that the loop leaves across M6's source and gate then reaches BIAS, in the ratio 1/|1 + T| of the loop gain T.

The sizer's nodal model (pd_buffer with pd_network and Cdec as load, the reference node NB and VDDA driven, the loop closed) gives at VREF = 1.5 V:

| corner | loop unity-gain frequency | \|1 + T\| at 1 MHz | PSRR at 100 kHz | PSRR at 1 MHz | PSRR at 10 MHz |
|---|---|---|---|---|---|
| ss_hot | 1.99 MHz | 6.8 dB | 24.9 dB | 7.6 dB | 0.2 dB |
| tt | 3.21 MHz | 10.8 dB | 28.9 dB | 11.6 dB | -0.2 dB |
| ff_cold | 4.87 MHz | 14.5 dB | 32.4 dB | 15.2 dB | -0.4 dB |

The PSRR at 1 MHz lies within 1.3 dB above |1 + T| at every corner and VREF end, and it hardly moves with VREF (7.6 dB at ss_hot at both ends), so the voltage across M6 is not the cause. At 10 MHz the loop has no gain left and BIAS carries the whole ripple. The check below measures 6.96 dB at ss_hot and 10.97 dB at tt on the extracted netlist, about 0.6 dB under the model, and 7.42 dB and 11.47 dB on the schematic.

## Paths to the RF path

BIAS reaches the anode through Rb, and the diode's own resistance divides it. The anode carries the BIAS ripple 26.7 dB down at ss_hot and 26.3 dB down at tt with VREF = 1.5 V, where the diode is well on, and 14.4 dB down at tt and 6.7 dB down at ff_cold with VREF = 0.9 V, where it barely conducts. The anode's share of BIAS ripple falls by at most 0.12 dB from DC to 1 MHz, but at 10 MHz its own capacitance takes 5.7 dB at ff_cold with VREF = 0.9 V, which the prediction includes.

A sideband needs a gain that moves with the ripple, and in the RF path only the diode's gain does. Ripple that reaches a port linearly stays at the ripple frequency, 2.4 GHz away from the tone. VDDA meets no net of pd_network in the schematic. In the extraction that the check ran on, VDDA has 13 coupling capacitors, to VSS, VREF, BIAS and nodes of the buffer, and none to the anode, RFIN or RFOUT. BIAS couples to RFOUT by 0.03 fF, and only linearly. Magic's extraction models no substrate, so a path through the substrate is not covered here.

## Prediction

For each corner and VREF end the model gives the slope k of ln S21 against BIAS, at -20 dBm and at +10 dBm of available input power, from the model's S21 at VREF plus and minus 1 mV. Its real part is the gain's slope in nepers per volt and its imaginary part the phase's in radians per volt. A carrier C (1 + k v(t)) with a ripple of peak Vb on BIAS carries C k Vb / 2 at each side, so each sideband is |k| |Vb| / 2 against the carrier, with Vb from the nodal model's VDDA-to-BIAS transfer at the ripple frequency. Where the anode lags BIAS, k is scaled by the anode's share of BIAS ripple at that frequency against its share at DC.

From `ardent-sizer size sky130` in the same run of `make ripple` on 4774d71, for 10 mV peak on VDDA:

| point | drive | gain slope (dB/V) | phase slope (deg/V) | 100 kHz (dBc) | 1 MHz (dBc) | 10 MHz (dBc) |
|---|---|---|---|---|---|---|
| tt, VREF 0.9 V | -20 dBm | -1.113 | +0.999 | -92.6 | -75.3 | -66.5 |
| tt, VREF 0.9 V | +10 dBm | -0.104 | +0.072 | -113.2 | -96.0 | -87.1 |
| tt, VREF 1.5 V | -20 dBm | -1.217 | +1.330 | -91.9 | -74.6 | -63.1 |
| tt, VREF 1.5 V | +10 dBm | -0.105 | +0.086 | -113.2 | -95.9 | -84.3 |
| ss_hot, VREF 0.9 V | -20 dBm | -0.805 | +0.582 | -91.5 | -74.3 | -68.7 |
| ss_hot, VREF 0.9 V | +10 dBm | -0.088 | +0.035 | -110.7 | -93.5 | -88.0 |
| ss_hot, VREF 1.5 V | -20 dBm | -0.812 | +0.769 | -91.4 | -74.1 | -67.1 |
| ss_hot, VREF 1.5 V | +10 dBm | -0.089 | +0.050 | -110.7 | -93.3 | -86.3 |
| ff_cold, VREF 0.9 V | -20 dBm | -1.140 | +0.852 | -95.9 | -78.8 | -68.8 |
| ff_cold, VREF 0.9 V | +10 dBm | -0.122 | +0.116 | -115.2 | -98.1 | -88.2 |
| ff_cold, VREF 1.5 V | -20 dBm | -1.760 | +2.062 | -92.2 | -74.9 | -59.5 |
| ff_cold, VREF 1.5 V | +10 dBm | -0.125 | +0.128 | -115.2 | -97.9 | -82.5 |

More BIAS lowers the gain at small drive, because the diode conducts more and shunts the anode. The expansion grows with BIAS nearly as fast (by 1.11 dB/V at tt with VREF = 1.5 V), so the gain at +10 dBm, which is the small-signal gain plus the expansion, moves by about a tenth as much. The worst sideband of today's buffer is -74.1 dBc at 1 MHz (ss_hot, VREF 1.5 V) and -59.5 dBc at 10 MHz (ff_cold, VREF 1.5 V), where the loop no longer rejects the ripple and the diode's slope is steepest.

## Check by a transient run

`make ripple KIT=sky130` has signoff extract the top cell (`signoff run signoff/predistorter_sky130.toml --only pex`) and runs `benches/ripple.sp` on that netlist at tt and ss_hot with VREF = 1.5 V, two runs at once. Each run drives a 2.4 GHz tone of -20 dBm and then of +10 dBm from 50 ohm, with a 10 mV, 1 MHz sine on VDDA, for 4 us at a 10 ps step. The first two microseconds are left out, because with one the +10 dBm run at tt with VREF = 0.9 V still drifted by 0.1 dB from one window to the next. The FFT of each of the next two 1 us windows (2400 carrier periods and one ripple period, so every line falls on a bin) gives the carrier, both sidebands, and the ripple on BIAS and VDDA. The two windows must agree within 0.1 dB. The slope of the gain against BIAS follows from each sideband against the carrier and the measured BIAS ripple. At -20 dBm the larger sideband must lie within 1 dB of the prediction and the slope must have the prediction's sign, so a factor of 2 in ripple amplitude (6 dB) or a slope of the wrong sign fails the check.

From `make ripple KIT=sky130` on 4774d71 in a clean clone (1066 s, two runs at once beside two other ngspice runs on the machine), and the same check at VREF = 0.9 V (`ardent-sizer ripple sky130 --check build/signoff/predistorter_sky130/netlists/predistorter.spice --points "tt:0.9 ss_hot:0.9"` on 4774d71, 1025 s), with the larger of the two sidebands:

| point | drive | PSRR at 1 MHz, predicted | run | gain slope (dB/V), predicted | run | sideband (dBc), predicted | run | difference |
|---|---|---|---|---|---|---|---|---|
| tt, VREF 1.5 V | -20 dBm | 11.59 dB | 10.97 dB | -1.217 | -1.194 | -74.56 | -74.02 | +0.55 dB |
| tt, VREF 1.5 V | +10 dBm | 11.59 dB | 10.86 dB | -0.105 | -0.102 | -95.86 | -95.39 | +0.47 dB |
| ss_hot, VREF 1.5 V | -20 dBm | 7.60 dB | 6.96 dB | -0.812 | -0.799 | -74.13 | -73.53 | +0.60 dB |
| ss_hot, VREF 1.5 V | +10 dBm | 7.60 dB | 6.69 dB | -0.089 | -0.087 | -93.34 | -92.64 | +0.70 dB |
| tt, VREF 0.9 V | -20 dBm | 11.50 dB | 10.92 dB | -1.113 | -1.089 | -75.32 | -74.77 | +0.54 dB |
| tt, VREF 0.9 V | +10 dBm | 11.50 dB | 10.75 dB | -0.104 | -0.101 | -95.96 | -95.38 | +0.58 dB |
| ss_hot, VREF 0.9 V | -20 dBm | 7.61 dB | 7.06 dB | -0.805 | -0.792 | -74.26 | -73.73 | +0.53 dB |
| ss_hot, VREF 0.9 V | +10 dBm | 7.61 dB | 6.95 dB | -0.088 | -0.086 | -93.50 | -92.98 | +0.52 dB |

Every -20 dBm run agrees within 1 dB, with the slope's sign, and the two sidebands of each run lie within 0.05 dB of each other.

At +10 dBm the run lies 0.47 dB to 0.70 dB above the prediction, so the prediction there is slightly low, not on the safe side, and the difference is stated rather than held. At both drives the difference follows the extracted netlist's PSRR at 1 MHz, which is 0.55 dB to 0.91 dB under the model's.

On the schematic netlist (`ardent-sizer ripple sky130 --check build/sky130/predistorter.spice` on 4774d71, 42 s and 43 s for the two points) the check agrees within 0.03 dB at tt and 0.12 dB at ss_hot at -20 dBm, and within 0.13 dB at +10 dBm. The difference on the extracted netlist is therefore the extraction's, which lowers the PSRR at 1 MHz by about 0.5 dB against the schematic.

Before the step was set at 10 ps, an earlier form of the deck (1 us left out) ran on the schematic netlist at tt with VREF = 1.5 V at 5 ps and at 10 ps. The sidebands moved by less than 0.04 dB (-74.50 dBc and -74.57 dBc at 5 ps, -74.54 dBc and -74.53 dBc at 10 ps), and the run took half the time.
