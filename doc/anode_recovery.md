# Anode recovery under a two-tone envelope

The SKY130 network is RFIN, Cb1, anode A, Cb2 and RFOUT in series, with the p+/n-well diode from A to VSS and Rb from A to BIAS. Under drive the diode rectifies and pulls A down. When the drive falls, the diode turns off and A is recharged by Rb alone, through both Cb in parallel, so the recovery time constant is Rb x 2Cb (59 ns at 4 kOhm and 7.4 pF). The case under test holds that a two-tone envelope falls faster than this above a spacing of about 4 MHz to 8 MHz. A would then stay low near each envelope null, the diode would stay off where it should add loss, and the expansion would be lost, although every steady-tone bench still passes. We ran the network alone to find where this sets in, and what it means for the locked 1 MHz study.

## Testbench

The deck is `studies/anode_recovery/envelope.sp`, and `studies/anode_recovery/run.py` runs it once per point in its own folder under `build/studies/anode_recovery`.

- Schematic network with the kit's models at tt and 27 C.
- Cb1 and Cb2 are four sky130_fd_pr__cap_mim_m3_1 units each, 30.26 um square (7.40 pF).
- XD1 is sky130_fd_pr__diode_pd2nw_05v5 with area = 100 and perim = 40 (10 um).
- Rb is two sky130_fd_pr__res_high_po_0p69 segments in series with the body at VSS.
- BIAS is an ideal source at VREF = 1.5 V, with no buffer and no Cdec.
- The source and load are 50 ohm.
- Two equal tones at 2.4 GHz plus and minus half the spacing, each with half the EMF of a +10 dBm tone (3.98 dBm available), so the peak envelope is +10 dBm. The phases place an envelope null at t = 0, where the network starts from its operating point.
- .tran with a 5 ps maximum step, linearized to 5 ps, one ngspice thread per run and two runs at once.

The segment lengths were set so that .op gives the target Rb at tt.

| Rb | segment L | Rb from .op | anode at .op | diode current | Rb x 2Cb |
|---|---|---|---|---|---|
| 4 kOhm | 3.130 um | 3999.7 ohm | 0.8037 V | 0.1741 mA | 59.2 ns |
| 8 kOhm | 7.375 um | 7998.3 ohm | 0.7804 V | 0.0900 mA | 118.4 ns |

Every run goes through the project's ngspice runner (`ardent_sizer/spice.py`), which places the diode with rs_int = 0, as the kit's own ESD wrapper does, and voids a run whose DC solution falls back to the transient operating point. The card's series term (rs_int = 600e-12, scaled by area) is far below a milliohm at this size, yet it holds the time step far below 5 ps. run.py repeats the +10 dBm single tone at 4 kOhm with the card as it stands. The mean anode moves by -0.23 mV and the gain by 0.0039 dB. The .op anode moves by -2.23 mV, which can only be numerical, because the series drop at 0.17 mA is far below a microvolt.

## Measures

- Anode. v(A) is averaged over each carrier period and compared with the quasi-static anode, which is the steady single-tone anode at the same instantaneous envelope. The steady tones run at 26 levels from -30 dBm to +10 dBm and are interpolated. The null shortfall is the .op anode minus the anode at an envelope null, and the anode error is the largest difference over two envelope periods.
- Gain seen by the envelope. The complex envelope of RFOUT at 2.4 GHz is divided by that of the source EMF. The gain error is its largest difference from the steady-tone gain at the same envelope, above -20 dBm. The falling and rising expansions are the gain at the +10 dBm peak minus the gain where the envelope passes -20 dBm just before and just after a null. The steady expansion is the single tone from -20 dBm to +10 dBm.
- IMD3 at RFOUT, from a DFT over two envelope periods. The carrier inverts from one period to the next, so only two periods place every tone and product on a bin. The quasi-static IMD3 applies the steady-tone AM/AM and AM/PM to the same envelope, and it has no memory, so its sides are equal.
- IM3 vector error. With k = IM3 / (tone^2 x conj(other tone)) on each side, the error is |k - k_static| / |k_static| on the worse side. If a predistorter set up from steady tones cancelled the amplifier's IM3 exactly, this would be the residual, so to first order it caps the IMD3 improvement at that spacing.

The saved periods start after 8 Rb x 2Cb, rounded up to whole envelope periods. The anode at the first null and two periods later agree to 0.00 mV in every run, and the steady tones drift by at most 0.08 mV between the halves of their 20 ns window.

## Results

Steady single tone (the quasi-static reference):

| Rb | anode at +10 dBm | gain at -20 dBm | gain at +10 dBm | expansion |
|---|---|---|---|---|
| 4 kOhm | -0.0076 V | -1.215 dB | -0.412 dB | 0.803 dB |
| 8 kOhm | -0.0563 V | -0.753 dB | -0.308 dB | 0.446 dB |

Anode under two tones at +10 dBm peak envelope:

| Rb | spacing | Rb x 2Cb x spacing | anode at null | null shortfall | anode error |
|---|---|---|---|---|---|
| 4 kOhm | 1 MHz | 0.059 | 0.8027 V | 1.0 mV | 8.7 mV |
| 4 kOhm | 4 MHz | 0.237 | 0.7815 V | 22.2 mV | 45.7 mV |
| 4 kOhm | 8 MHz | 0.474 | 0.6753 V | 128.4 mV | 146.1 mV |
| 4 kOhm | 16 MHz | 0.947 | 0.4596 V | 344.1 mV | 353.3 mV |
| 8 kOhm | 1 MHz | 0.118 | 0.7762 V | 4.2 mV | 16.8 mV |
| 8 kOhm | 4 MHz | 0.474 | 0.6564 V | 124.0 mV | 139.7 mV |

Output under the same drive. The quasi-static IMD3 is -47.40 dBc at 4 kOhm and -49.46 dBc at 8 kOhm.

| Rb | spacing | gain error | expansion, steady | falling | rising | IMD3 lower | IMD3 upper | IM3 vector error |
|---|---|---|---|---|---|---|---|---|
| 4 kOhm | 1 MHz | 0.136 dB | 0.803 dB | 0.726 dB | 0.884 dB | -47.10 dBc | -47.73 dBc | -24.0 dB |
| 4 kOhm | 4 MHz | 0.713 dB | 0.803 dB | 0.230 dB | 0.770 dB | -45.98 dBc | -48.75 dBc | -11.2 dB |
| 4 kOhm | 8 MHz | 1.188 dB | 0.803 dB | -0.217 dB | 0.135 dB | -43.04 dBc | -49.27 dBc | -1.2 dB |
| 4 kOhm | 16 MHz | 1.419 dB | 0.803 dB | -0.444 dB | 0.202 dB | -37.99 dBc | -41.76 dBc | 8.3 dB |
| 8 kOhm | 1 MHz | 0.161 dB | 0.446 dB | 0.341 dB | 0.511 dB | -48.91 dBc | -50.02 dBc | -21.6 dB |
| 8 kOhm | 4 MHz | 0.637 dB | 0.446 dB | -0.058 dB | 0.114 dB | -46.23 dBc | -53.32 dBc | -4.7 dB |

Anode over one envelope period at 4 kOhm (t/T = 0 is a null, 0.5 the peak):

| t/T | envelope | quasi-static | 1 MHz | 4 MHz | 8 MHz | 16 MHz |
|---|---|---|---|---|---|---|
| 0.00 | 0.000 | 0.8037 V | 0.8025 V | 0.7823 V | 0.6769 V | 0.4628 V |
| 0.05 | 0.156 | 0.7216 V | 0.7285 V | 0.7447 V | 0.7280 V | 0.5091 V |
| 0.20 | 0.588 | 0.3578 V | 0.3643 V | 0.3835 V | 0.4053 V | 0.4344 V |
| 0.50 | 1.000 | -0.0076 V | -0.0076 V | -0.0063 V | -0.0024 V | 0.0101 V |
| 0.80 | 0.588 | 0.3578 V | 0.3509 V | 0.3268 V | 0.2899 V | 0.2153 V |
| 0.95 | 0.156 | 0.7216 V | 0.7136 V | 0.6760 V | 0.5848 V | 0.4071 V |
| 0.98 | 0.063 | 0.7849 V | 0.7795 V | 0.7441 V | 0.6392 V | 0.4344 V |

The anode lags in both directions. It recovers late as the envelope falls, and it is still above the quasi-static value early in the rise, because the net rectified current that discharges both Cb is finite too.

## Conclusion

At the locked 1 MHz spacing the case does not hold. At 4 kOhm the anode comes within 1.0 mV of its operating point at each null and stays within 8.7 mV of the quasi-static anode. IMD3 is within 0.33 dB of the quasi-static value, and the IM3 vector error of -24.0 dB leaves far more room than the 3 dB improvement that the locked study asks for. At 8 kOhm and 1 MHz the figures are 4.2 mV, 16.8 mV and -21.6 dB, so doubling Rb is still safe at this spacing.

From 4 MHz the case holds, as stated. At 4 MHz and 4 kOhm the anode is 22 mV short at the null, the expansion seen on the falling edge drops from 0.80 dB to 0.23 dB, and the IM3 vector error rises to -11.2 dB. At 8 MHz the falling-edge expansion is gone (-0.22 dB) and the IM3 vector error is -1.2 dB, so a predistorter sized from steady tones could improve IMD3 by little more than 1 dB. One part of the case needs correcting. The predistorter's own IMD3 does not fall as the expansion is lost. It grows and splits between the sides (-37.99 dBc and -41.76 dBc at 16 MHz, against -47.40 dBc quasi-static), which is the signature of memory.

The lag is set by the product Rb x 2Cb x spacing. At 0.474 the 8 kOhm, 4 MHz run and the 4 kOhm, 8 MHz run give 124.0 mV and 128.4 mV of null shortfall, and 139.7 mV and 146.1 mV of anode error.

The sizer should hold Rb x 2Cb x spacing at or below 0.12, the largest product that we ran with the anode within 17 mV of the quasi-static value and the IM3 vector error below -21 dB. At 0.24 the falling-edge expansion had already lost 0.57 dB. For the locked 1 MHz study this means Rb x 2Cb of at most 120 ns, or Rb up to 8.1 kOhm with Cb = 7.4 pF, so the usable window of 3 kOhm to 8 kOhm already meets it. The limit binds only if the spacing is raised, and at 4 MHz it would allow Rb x 2Cb of at most 30 ns.

## Not run

- Corners other than tt, and temperatures other than 27 C.
- The bias buffer and Cdec, which BIAS stands in for here.
- The locked study's cubic amplifier, its drive level (set by 15 dBm total output) and its imd3_improvement figure. This note drives the network at +10 dBm peak envelope.
- Spacings between 1 MHz and 4 MHz, so the limit of 0.12 rests on the runs at 0.059 and 0.118.
- Extracted netlists.

## Reproducing

```
python3 studies/anode_recovery/run.py
```

It makes 59 ngspice runs, two at once, and took 2 min 15 s on the commit that moved it onto the project's runner, where it printed every figure above unchanged, and again on commit 0a0cca9. It prints every table above and writes the anode and gain traces as CSV files beside the run folders.
