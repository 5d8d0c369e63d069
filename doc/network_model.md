# The paper's model and the network sizer

The network is a T between two 50 ohm ports: Cb1 in series, the diode array and Rb from the anode to AC ground, and Cb2 in series. Under a drive the diode rectifies, its anode falls, its equivalent resistance grows and the network loses less, so the gain expands. `ardent_sizer/model.py` predicts this after "A Study on a Predistorter Using CMOS Process Technology", section 2, and `ardent_sizer/sizing.py` uses it to pick the drawn network. `ardent-sizer predict KIT --anode-um A --rb-ohm R --cb-pf C --bias-v V [--corner NAME] [--json]` prints the model's figures for one network.

## Model

- Each kit's diode card is read from the kit's own model files under $PDK_ROOT at the corner's process and temperature, and it becomes one or more branches (`ardent_sizer/diode.py`). A branch is one SPICE diode: a junction with its saturation current, emission coefficient, knee, recombination term, depletion capacitances and transit time, behind its series resistance. The temperature laws are those of ngspice 45 as installed, each settled by running ngspice.
- Under a drive V0 + V1 cos(wt) at a junction, the DC current and the fundamental conductance of the plain law Is (exp(V / n VT) - 1) follow from the modified Bessel functions I0 and I1. A branch with a knee or a recombination term is averaged over 512 points of one period instead, which for the plain law gives the same figures to 1e-5. A knee more than 1e6 times the cycle's peak current is left out, as on SKY130.
- Cj is the capacitance that the fundamental sees. For a small swing it is the sum of the branch's depletion terms at V0, each with SPICE's linear extension above FC times its potential. Under a swing it is the mean of C(V0 + V1 cos t) 2 sin^2 t over one period, the fundamental of the depletion charge over V1, because a capacitance taken at V0 alone gave the phase deviation the wrong sign at 25 um (design review, row B3). The transit time adds itself times the fundamental conductance.
- Where a branch has series resistance, the junction's own DC voltage and swing are solved by fixed point: the swing divides between rs and the junction, and the junction's DC voltage carries its rectified current through rs.
- The anode's DC voltage holds (VBIAS - V0) / Rb equal to the rectified diode current. V1 is solved by fixed point from the port drive, because the diode's large-signal admittance sets the anode node and the node sets V1.
- The diode's admittance and Rb give R and Cj, and equation (1) gives |S21| and its phase with Z0 = 50 ohm. The phase is taken with atan2, which equals the paper's arctangent wherever its denominator is positive.

The loss is the small-signal |S21| in dB. The expansion and the phase deviation are the gain and phase at +10 dBm of available power minus those at -20 dBm.

### Diode cards

The figures below are for one 25 um anode at each corner of the locked limits, as `PYTHONPATH=. .venv/bin/python tests/test_cards.py` prints them on 737be96.

SKY130 sky130_fd_pr__diode_pd2nw_05v5 (n = 1.3632, one branch per anode):

| corner | Is, area | Is, perimeter | Cj0, area | Cj0, sidewall |
|---|---|---|---|---|
| tt | 9.627e-15 A | 5.109e-14 A | 463.00 fF (m 0.3463, 0.6587 V) | 9.92 fF (m 0.2978, 0.7418 V) |
| ss_hot | 4.314e-11 A | 4.852e-09 A | 551.75 fF (0.4589 V) | 10.92 fF (0.6197 V) |
| ff_cold | 7.055e-19 A | 1.179e-19 A | 394.77 fF (0.7953 V) | 8.99 fF (0.8253 V) |

- ngspice 45 takes area and pj as written on the instance. The kit's scale option acts only on w and l, so the card's js and cj are per um^2 and jsw and cjsw per um.
- The card's ik (4.76e-8 / 1e-12 per um^2) gives a knee of 3e7 A at 25 um, so it has no effect.
- The sidewall current follows its own temperature law with ns = 1, ngspice's default when the card sets none. At -40 C it is about 35 times lower than with the area's n.
- The series term is 0, because the project places every pd2nw_05v5 with rs_int = 0 (design review, row B1).

SG13G2 dpantenna (three branches per anode, with no sidewall current of their own):

| corner | Is, area / perimeter / corners | Cj0, area | Cj0, perimeter |
|---|---|---|---|
| tt | 5.356e-17 / 1.186e-18 / 2.786e-20 A | 515.75 fF (m 0.3171, 0.6628 V) | 3.66 fF (m 0.1512, 0.5241 V) |
| ss_hot | 7.252e-12 / 1.369e-13 / 2.515e-15 A | 572.92 fF (0.4571 V) | 3.94 fF (0.2731 V) |
| ff_cold | 7.765e-23 / 2.0e-24 / 5.754e-26 A | 478.64 fF (0.7954 V) | 3.47 fF (0.6877 V) |

- The series resistances are 276.5 ohm, 15.77 kOhm and 118.4 kOhm, and the knees 185 uA, 2.16 uA and 47.6 nA. The corner branch has no junction capacitance.
- The card's isr adds a recombination current (nr = 2), which ngspice applies.
- The kit's diode corner sections differ only in the Schottky parameters, so dpantenna moves with temperature alone.
- The kit's symbol netlists l and w in metres (its default 0.78u equals the subcircuit's 780n), so a 25 um anode is DEV_A = 625 and DEV_P = 100.

### Model-card test

`tests/test_cards.py::test_branches_meet_ngspice_at_the_operating_point` biases one diode from 1.5 V through an ideal 1 kOhm at each corner, runs ngspice .op, and holds the anode voltage to 0.5 mV and the current and capacitance to 0.2 %. A factor of 2 in Is moves the anode by about 23 mV. On 737be96 every case agreed to 1 uV and 1e-5, and a selection is listed here:

| kit | corner | anode | anode, ngspice | current | capacitance, ngspice | capacitance, branches |
|---|---|---|---|---|---|---|
| sky130 | tt | 25 um | 0.816068 V | 0.68393 mA | 0.90637 pF | 0.90638 pF |
| sky130 | tt | 10 um | 0.850101 V | 0.64990 mA | 0.15249 pF | 0.15249 pF |
| sky130 | ss_hot | 25 um | 0.568562 V | 0.93144 mA | 1.07717 pF | 1.07717 pF |
| sky130 | ff_cold | 25 um | 0.935621 V | 0.56438 mA | 0.75222 pF | 0.75222 pF |
| sg13g2 | tt | 25 um | 0.962036 V | 0.53796 mA | 0.95842 pF | 0.95842 pF |
| sg13g2 | tt | 10 um | 1.257742 V | 0.24226 mA | 0.16218 pF | 0.16218 pF |
| sg13g2 | ss_hot | 25 um | 0.859708 V | 0.64029 mA | 1.18478 pF | 1.18479 pF |
| sg13g2 | ff_cold | 25 um | 1.028386 V | 0.47161 mA | 0.85450 pF | 0.85450 pF |

At 25 um on SKY130 the anode sits at 0.816 V, above FC times the area potential (0.33 V), so the 0.906 pF there is the linear extension (design review, row 5).

### Equation (1) against .ac

`tests/test_model.py::test_equation_one_against_ac` takes R and Cj from the model at -20 dBm and +10 dBm for 10 um and 25 um anodes at 1 kOhm and a 10 um anode at 4 kOhm (SKY130, tt, Cb = 7.4 pF, 1.5 V). It runs ngspice .ac on the same T network with ideal R, Cj and Cb at nine frequencies from 1 GHz to 5 GHz, and holds |S21| to 0.001 dB and its phase to 0.01 degrees. The fault `cj_cb_swap` (`tests/faults/cj_cb_swap.patch`) swaps Cj and Cb in the product's equation (1), and signoff runs it on every design and requires this test to fail. `::test_equation_one_equals_the_t_network` also holds equation (1) to the same network solved from its impedances.

## The Figure 2 case

Rb = 1 kOhm, Cb = 7.4 pF, 1.5 V bias, tt, one square anode of 10 um or 25 um, ideal Rb and Cb around the kit's diode. `python3 studies/figure2/run.py KIT` runs ngspice .tran at each drive from -30 dBm to +15 dBm in 2.5 dB steps, takes the fundamental of RFOUT over two 10 ns windows after 40 ns, and refuses a run whose windows differ by more than 0.01 dB. The gain and phase are against -30 dBm. The plots are `doc/figure2_sky130.svg` and `doc/figure2_sg13g2.svg`, written by the same script.

SKY130, on d7c0607 (38 runs in 4 s on 3 cores):

| drive | 10 um gain, model | ngspice | 10 um phase, model | ngspice | 25 um gain, model | ngspice | 25 um phase, model | ngspice |
|---|---|---|---|---|---|---|---|---|
| -20 dBm | +0.094 dB | +0.123 dB | -0.10 deg | -0.15 deg | +0.081 dB | +0.098 dB | -0.16 deg | -0.28 deg |
| -15 dBm | +0.301 dB | +0.380 dB | -0.31 deg | -0.47 deg | +0.259 dB | +0.306 dB | -0.53 deg | -0.86 deg |
| -10 dBm | +0.792 dB | +0.927 dB | -0.82 deg | -1.14 deg | +0.694 dB | +0.776 dB | -1.41 deg | -2.08 deg |
| -5 dBm | +1.494 dB | +1.612 dB | -1.57 deg | -1.92 deg | +1.369 dB | +1.433 dB | -2.65 deg | -3.45 deg |
| 0 dBm | +2.050 dB | +2.129 dB | -2.06 deg | -2.36 deg | +1.971 dB | +2.003 dB | -3.10 deg | -3.80 deg |
| +5 dBm | +2.391 dB | +2.452 dB | -2.12 deg | -2.36 deg | +2.423 dB | +2.447 dB | -2.07 deg | -2.68 deg |
| +10 dBm | +2.590 dB | +2.641 dB | -1.94 deg | -2.15 deg | +2.746 dB | +2.754 dB | -0.24 deg | -0.81 deg |
| +15 dBm | +2.703 dB | +2.751 dB | -1.70 deg | -1.90 deg | +2.959 dB | +2.967 dB | +1.59 deg | +1.03 deg |

The small-signal loss is 3.627 dB by the model and 3.629 dB in ngspice at 10 um, and 4.161 dB and 4.164 dB at 25 um. The expansion from -20 dBm to +10 dBm is 2.496 dB against 2.518 dB at 10 um and 2.665 dB against 2.656 dB at 25 um, and the phase deviation over the same span is -1.84 deg against -2.00 deg and -0.08 deg against -0.53 deg. The model's gain runs up to 0.14 dB below ngspice between -15 dBm and -5 dBm, and its phase lags up to 0.8 deg less. At 25 um the lag is largest near 0 dBm and turns into a lead above +10 dBm in both (design review, row 8).

SG13G2, on d7c0607 (38 runs and the model in 77 s; the SKY130 runs took 4 s, so most of it is the model's three-branch fixed points):

| drive | 10 um gain, model | ngspice | 10 um phase, model | ngspice | 25 um gain, model | ngspice | 25 um phase, model | ngspice |
|---|---|---|---|---|---|---|---|---|
| -20 dBm | 0.000 dB | 0.000 dB | 0.00 deg | 0.00 deg | 0.000 dB | 0.000 dB | 0.00 deg | 0.00 deg |
| 0 dBm | 0.000 dB | 0.000 dB | 0.00 deg | 0.00 deg | 0.000 dB | -0.002 dB | -0.06 deg | -0.07 deg |
| +10 dBm | +0.003 dB | +0.002 dB | -0.03 deg | -0.04 deg | -0.006 dB | -0.015 dB | -0.37 deg | -0.35 deg |
| +15 dBm | +0.005 dB | +0.002 dB | -0.08 deg | -0.09 deg | 0.000 dB | -0.013 dB | -0.59 deg | -0.57 deg |

The small-signal loss is 0.470 dB against 0.475 dB at 10 um and 1.023 dB against 1.028 dB at 25 um. dpantenna gives no expansion at either size. Its area branch has 276.5 ohm in series at 25 um, far above the junction's own resistance at 0.5 mA, so the rectified swing barely reaches the junction (design review, row 9). The SG13G2 row is the subject of its own study.

## Network sizer

`ardent-sizer size KIT` (the first step of `make build`) picks the anode count, the Rb segment count and the Cb unit count in the steps of `spec/KIT.toml`, and writes them with its predictions into `build/KIT/sizes.json`, which the schematic and layout steps read.

- Every candidate is judged by the model at every corner of the locked limits, with the kit's diode card, Rb and Cb at that corner (the res_high_po sheet, head, width and body temperature terms, and the MIM area and edge terms). The loss is taken at both VREF points of the insertion loss row and the expansion at the VREF of the expansion row, and the worst of each is kept.
- For each array and Cb, the largest Rb that still reaches the target expansion at its worst point is found by bisection over the segment count, because both the loss and the expansion fall as Rb grows.
- Rb x 2Cb x the locked two-tone spacing must stay at or below 0.12 at the corner where Rb x 2Cb is longest (ss_hot), so that the anode follows the envelope ("Anode recovery under a two-tone envelope").
- Among the candidates that meet the target and the loss limit, the one with the largest loss margin wins. Margins within 0.05 dB of it count as equal, because the model meets ngspice to a few hundredths of a dB, and the smaller array, then the fewer Cb units, wins among them.
- The pick is run once in ngspice .tran (`benches/tran.sp`) at the expansion's worst point, on the kit's diode with ideal Rb and Cb at their corner values. The sizer fails if ngspice's expansion is below the row's limit or more than 1 dB from the model, or if its phase deviation is more than 0.5 deg from the model's, which catches a predicted deviation of the wrong sign wherever it exceeds a quarter of a degree.
- A target that no drawable network reaches fails with the closest candidate's figures. An earlier sizes.json is removed first, and the new one is written only when every step has passed.

With the target of 0.7 dB, `make build` on d7c0607 picks one 10 um anode, Rb of two 2 kOhm segments and Cb of five 1.85 pF units (9.25 pF). The model predicts 1.431 dB of loss at ff_cold and 0.732 dB of expansion at ss_hot, both at 1.5 V, with a phase deviation of +0.85 deg there. The confirmation run gave 0.732 dB and +0.83 deg. The largest margin came from six Cb units (1.388 dB), within 0.05 dB of the pick, and Rb x 2Cb x 1 MHz is 0.097 at ss_hot. The search takes about 6 s.

### Model against the schematic

`python3 studies/prediction/run.py sky130` runs the sparam and tran benches on the built schematic netlist (kit resistor and MIM units) at every corner and compares them with the model. On d7c0607:

| corner | VREF | figure | model | ngspice | model - ngspice |
|---|---|---|---|---|---|
| tt | 0.9 V | loss | 0.444 dB | 0.444 dB | -0.000 dB |
| tt | 1.5 V | loss | 1.215 dB | 1.215 dB | -0.000 dB |
| ss_hot | 0.9 V | loss | 0.579 dB | 0.579 dB | -0.000 dB |
| ss_hot | 1.5 V | loss | 1.086 dB | 1.087 dB | -0.000 dB |
| ff_cold | 0.9 V | loss | 0.319 dB | 0.319 dB | -0.000 dB |
| ff_cold | 1.5 V | loss | 1.431 dB | 1.431 dB | -0.000 dB |
| tt | 1.5 V | expansion | 0.801 dB | 0.799 dB | +0.002 dB |
| ss_hot | 1.5 V | expansion | 0.732 dB | 0.732 dB | -0.000 dB |
| ff_cold | 1.5 V | expansion | 0.922 dB | 0.916 dB | +0.006 dB |
| tt | 1.5 V | phase deviation | +0.337 deg | +0.312 deg | +0.025 deg |
| ss_hot | 1.5 V | phase deviation | +0.848 deg | +0.828 deg | +0.020 deg |
| ff_cold | 1.5 V | phase deviation | -0.143 deg | -0.163 deg | +0.021 deg |

The project holds the model to 1 dB and aims for 0.2 dB, and `tests/test_model.py::test_prediction_meets_ngspice_on_the_schematic_at_tt` holds the plan's starting point to 0.2 dB in every CI run. `::test_rb_and_cb_at_each_corner_meet_ngspice` holds the corner Rb and Cb to ngspice's .op and .ac within 0.2 %. `tests/test_sizing.py::test_model_phase_deviation_meets_ngspice_where_it_is_large` holds the model's phase deviation to ngspice within 0.5 deg where it is large (four anodes, 6 kOhm and 9.25 pF at ss_hot, above +2 deg). After extraction signoff gives 0.446 dB to 1.547 dB of loss and 0.738 dB to 0.915 dB of expansion ("pd_network on SKY130"), so the parasitics add about 0.12 dB of loss at 1.5 V.
