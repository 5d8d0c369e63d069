Design review
=============

The plan was reviewed twice before design work. The first review found the nine faults below, each with a failing case that its reviewer ran in ngspice, and the plan already carries their fixes. The second review found three cases by reading the plan alone. We ran the shortest simulation for the first, and the other two concern parts not built yet. A third review read the change of plan for the diode's series term and ran scratch decks on the ten-anode network, and its four faults are numbered 10 to 13 as in the plan's review. The review of the ripple, shared-sizer and views plan gave rows 14 to 17. Further rows are faults found while building.

Every row names the test or run that covers it. A row that nothing covers yet points at its line in ``signoff/pending``, which CI prints.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - SKY130 diode sized in metres (area = 625e-12), about 1e12 too small, because the card takes um^2 and um.
     - blocker
     - Every size is kept in the card's units. The 10 um anode is area = 100, perim = 40, drawn and netlisted from one plan. ngspice 45 takes area and pj as written on the instance (the scale option acts only on w and l), so the card's js and cj are per um^2, which the model-card test showed.
     - ``tests/test_network.py::test_diode_in_kit_units``, ``tests/test_primitives.py`` (drawn anode area and perimeter), lvs of pd_network in ``signoff run``, which compares area and perimeter within 1 %, and the model-card test ``tests/test_cards.py::test_branches_meet_ngspice_at_the_operating_point``, which holds the anode, current and capacitance of one 10 um and one 25 um diode from the kit's card to ngspice .op at every corner (0.906 pF at 25 um and tt, "The paper's model and the network sizer", section "Model-card test").
   * - 2
     - Loss and expansion picked at tt only. At 25 um and 4 kOhm the loss rises from 1.92 dB at tt to 2.15 dB at ff_cold.
     - major
     - The network sizer judges every candidate at all three corners, with the kit's Rb and Cb at each, and keeps the worst loss over both VREF points (ff_cold at 1.5 V for the pick) and the worst expansion (ss_hot).
     - ``tests/test_sizing.py::test_judge_picks_the_worst_corner_of_each_row`` and ``::test_worst_loss_is_the_greatest_in_either_order`` (unequal values in both orders), ``::test_loss_just_past_the_limit_is_infeasible``, ``::test_expansion_just_short_of_the_target_is_infeasible``, and ``signoff run``, which holds insertion_loss and gain_expansion at the three corners after extraction.
   * - 3
     - SKY130 input pair in triode at VREF = 1.5 V, loop gain -30 dB, because a gate-drain resistor lifts nothing.
     - blocker
     - Level-shift resistors (RLS1, RLS2) with their own 2 uA sinks (MS1, MS2) lift each pair drain 0.4 V above the gate that it drives, and both are bypassed (CBYP1, CBYP2). The sizer holds every device 50 mV above its saturation voltage at ss_hot with VREF = 1.5 V.
     - On the schematic, ``signoff run`` on cf83533 gives a loop gain of 64.13 dB to 69.60 dB at the three corners and both VREF points, and ``python3 studies/buffer/run.py sky130`` on cf83533 gives 64.88 dB, 74.3 deg and 71.3 dB of DC PSRR in the slow and cold crossing (ss, 1.71 V, -40 C) at VREF = 1.5 V ("pd_buffer on SKY130", section "Headroom crossings"). ``tests/test_opamp.py::test_sized_buffer_holds_its_targets_at_every_point`` fails the sizer's design if the estimate leaves a device out of saturation. The rows stay open under ``predistorter_sky130:spec:buffer_dc_gain`` until the layout exists, and the other crossings under ``study:crossings``.
   * - 4
     - Second stage gives 13 dB to 18 dB, not 20 dB, so the sketch reached only 56.6 dB at 1.71 V.
     - major
     - The sizer holds the sum of both stages at 63 dB (the row's 60 dB and 3 dB of margin) at ss_hot from the ss_hot tables, at both VREF points. The first stage alone can't give 46 dB at a practical size (row B8), and the wide output device gives 20 dB, so the first stage is sized for the rest (43.9 dB to 46.4 dB over the six points).
     - ``tests/test_opamp.py::test_first_stage_just_past_the_tables_fails`` (a target 0.05 dB past the best that the tables reach fails, 0.05 dB under passes), ``::test_gain_row_past_reach_fails_the_sizer``, ``::test_sized_buffer_holds_its_targets_at_every_point``, and ``signoff run`` on cf83533 on the schematic: 64.13 dB at worst (ss_hot, VREF 1.5 V). The row stays open under ``predistorter_sky130:spec:buffer_dc_gain`` until the layout exists.
   * - 5
     - Junction capacitance undefined above the built-in potential at the Figure 2 point.
     - major
     - SPICE's linear extension above FC times PB, as ngspice does, for every depletion term of the card (``diode.Capacitance.at``).
     - ``tests/test_cards.py::test_branches_meet_ngspice_at_the_operating_point``: at 25 um and tt the anode sits at 0.816 V, above FC PB (0.33 V), and the card's capacitance from the model is 0.90638 pF against ngspice's 0.90637 pF.
   * - 6
     - Rb shorted on SG13G2 moves the current from 0.995 mA to 1.040 mA only, so a fault on bias_current is not caught.
     - major
     - lvs first on both kits, then spec:bias_current on SKY130 and spec:bias_error on SG13G2.
     - SKY130: the faults rb_short_lvs and rb_short_current (``tests/faults/rb_short.patch``) in ``signoff run`` on 3249093, caught by lvs of pd_network and by spec:bias_current at 17.8 mA ("predistorter on SKY130"). SG13G2: not built, open under ``faults:rb_short_sg13g2``.
   * - 7
     - A starved output lets BIAS sag at high drive, which looks like expansion.
     - major
     - M6 is sized so that its saturation voltage is 50 mV under the 0.21 V across it at ss_hot with VREF = 1.5 V while it sources the +10 dBm diode current of the paper's model (0.38 mA) and the 80 uA of M7. ``benches/tran_top.sp`` prints bias_sag_mv on predistorter, a project row bias_sag (stretch, ss_hot, VREF 1.5 V) makes it a figure, and a goal holds it to 20 mV.
     - ``tests/test_opamp.py::test_output_device_sources_the_largest_drive_at_ss_hot``, and the goal in ``signoff run`` on cf83533: -0.62 mV on the schematic (BIAS rises slightly). ``python3 studies/buffer/run.py sky130`` gives -0.97 mV, -0.62 mV and -0.29 mV at tt, ss_hot and ff_cold. After extraction the goal holds at -0.79 mV (``signoff run`` on 3249093, "predistorter on SKY130").
   * - 8
     - Phase deviation positive at 25 um, about 0.02 degrees at 10 um and 4 kOhm.
     - minor
     - Reported with its sign; the stretch row is expected to stay unmet.
     - The tran bench prints phase_dev_deg with its sign, and signoff prints the stretch row as missed: -0.02 degrees at tt, +0.51 at ss_hot and -0.53 at ff_cold on the sizer's pick ("pd_network on SKY130", section "Single-tone bench"). The sizer writes the predicted sign into ``sizes.json``, and its confirmation holds it to ngspice within 0.5 degrees (row R1). In the Figure 2 case at 25 um and 1 kOhm the lag is largest near 0 dBm and turns into a lead above +10 dBm in the model and in ngspice, four anodes with 6 kOhm and 9.25 pF lead by more than 2 degrees at ss_hot, and the PNP comparison gives +5.37 degrees with ten anodes ("The paper's model and the network sizer", section "The Figure 2 case"; "Diode card against the vertical PNP card"), so the sign follows the size, the bias and the corner.
   * - 9
     - Series resistance left out of the model, which on SG13G2 removes the expansion.
     - major
     - The model puts the card's series resistance in series with the junction on both kits (``model.branch_state``).
     - ``tests/test_model.py::test_series_resistance_takes_its_share_of_the_swing``, the model-card test on dpantenna at every corner, and the Figure 2 case on SG13G2, where the model and ngspice .tran both give no expansion (+0.003 dB and +0.002 dB at 10 um, -0.006 dB and -0.015 dB at 25 um, "The paper's model and the network sizer", section "The Figure 2 case").

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Case
     - Outcome
     - Fix or reason
     - Covered by
   * - 1
     - The anode can't follow a two-tone envelope, because only Rb recharges both Cb (59 ns at 4 kOhm).
     - wrong at the locked 1 MHz spacing, holds from 4 MHz
     - At 1 MHz and 4 kOhm the anode stays within 8.7 mV of its quasi-static value and IMD3 within 0.33 dB. From 4 MHz it lags and the falling-edge expansion drops from 0.80 dB to 0.23 dB. The network sizer must hold Rb x 2Cb x spacing at or below 0.12.
     - "Anode recovery under a two-tone envelope" (``python3 studies/anode_recovery/run.py``). The sizer skips every candidate past 0.12 at the corner where Rb x 2Cb is longest (``tests/test_sizing.py::test_recovery_limit_bars_a_slow_anode`` and ``::test_recovery_is_held_at_the_slowest_corner``), and its pick has 0.097 at ss_hot. The locked study is open under ``study:imd3_two_tone``.
   * - 2
     - SG13G2 phase margin is checked only at the quiescent load, and full drive starves the second-stage NMOS.
     - not built yet
     - The loop bench must also run with a DC load on BIAS equal to the +10 dBm current at each corner and hold 55 degrees there.
     - Open under ``predistorter_sg13g2:*``.
   * - 3
     - SKY130 slow, -40 C, VDDA = 1.71 V, VREF = 1.5 V leaves the pair 0.09 V, and ``make crossings`` runs only .op.
     - not built yet
     - ``make crossings`` must run op, loop and psrr at VREF 0.9 V and 1.5 V against the locked limits and print every miss in ``signoff/pending``.
     - Open under ``study:crossings``.

Review of the diode series-term change
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 10
     - With ``extracted`` naming a file that the build has not written yet, ``signoff extract`` stops with "there is no file", and an empty file or the schematic is refused for its missing capacitance, so a clean CI run could not make a rewritten netlist.
     - blocker
     - Overtaken by row 11. The configuration sets no ``extracted``. Every bench is a command bench, which receives the netlist that signoff extracted in the same run.
     - ``signoff run signoff/predistorter_sky130.toml`` in ``.ci/run`` on a clean clone, where all six sparam runs read signoff's own extraction.
   * - 11
     - With Rb different in layout and schematic, ``signoff extract`` refuses the layout and writes nothing, so the current leg of the Rb-short fault would never be simulated, or would be simulated on an older netlist.
     - major
     - The benches are command benches (``python3 -m ardent_sizer bench DECK FIGURE...``). signoff hands each run its header and its own extraction of the layout, the faulted one under a fault, and the command places every pd2nw_05v5 with rs_int = 0 before it runs the plain deck from ``benches/``. Nothing else in the netlist changes.
     - A scratch run outside the project, with a configuration whose only fault drew Rb as one 1 kOhm segment in the layout and left the schematic at two 2 kOhm segments. The fault's run folders held that layout's netlist (one res_high_po_0p69 of l = 1.005 from A to BIAS) and insertion_loss caught it (0.727 dB to 4.282 dB). A second scratch fault drew Cb at a tenth in the layout alone, and its netlist held 9.465 um MIM units. In CI the faults cb_tenth and larger_anodes (ten_anodes until row B10) run through the same command. The Rb-short fault itself waits under ``faults:rb_short``.
   * - 12
     - Counts do not bound ngspice 45. With the card as it stands and itl1 = itl2 = 100, gminsteps = srcsteps = 10, it fell back to a transient operating point that ran past 60 s, and a shortened fallback ended "successfully" with 1.43 dB where the network loses 2.86 dB.
     - major
     - The project's runner (``ardent_sizer/spice.py``) reads ngspice's stepping notes as they come and stops a run at "source stepping failed" or "Transient op started". Such a run is void whatever it printed. The counts itl1, itl2, gminsteps and srcsteps are set once (``DC_COUNTS``) and placed in every deck. The tran bench is bounded by its count of windows (at most 40 of 20 ns per tone), and the wall-clock guard stays as a backstop whose expiry fails the run.
     - ``tests/test_spice.py::test_a_run_that_printed_its_figure_still_fails`` (a stand-in ngspice prints the fallback or failed source stepping and il_db = 1.43, then exits 0), ``::test_ten_anodes_with_the_card_as_it_stands_are_void`` and ``::test_card_as_it_stands_at_ff_cold_is_void``.
   * - 13
     - The planned PNP comparison measured stored charge, not the substrate path. On the ten-anode network, 86 units of pnp_05v5_W3p40L3p40 gave 8.97 dB of loss and 6.16 dB of expansion against 2.86 dB and 1.38 dB for pd2nw, because that card has tf = 615 ps, while 100 ohm in the collector moved the expansion by about 0.5 dB.
     - major
     - The comparison is run four ways on the signed-off network at tt and VREF = 1.5 V: pd2nw_05v5 as signed off, nine pnp_05v5_W3p40L3p40 units of the same emitter area, the same with the substrate resistance in their collectors, and the pnp with tf = 0, set by altermod on each unit's copy of the model without a copy of the card. What a difference would mean for the rows was written down before the runs. The difference stays a model uncertainty (row B2), and sign-off stays on pd2nw_05v5.
     - ``python3 studies/pnp_comparison/run.py`` and "Diode card against the vertical PNP card". Its ten-anode runs reproduce the review's losses (2.864, 8.970 and 3.093 dB) and expansions without transit time (1.390 and 1.499 dB). The pnp expansion is 6.248 dB against 6.16 dB, which moves with the step (5.80 dB at 5 ps), and 100 ohm in the collectors moved it by 0.13 dB, not 0.5 dB.

Review of the ripple, shared-sizer and views plan
-------------------------------------------------

After the buffer landed on its schematic, one fresh reviewer read the plan's supply-ripple study, the shared op-amp sizer, the envelope model and the datasheet, and ran scratch decks on the sized SKY130 schematic. Its four faults are numbered 14 to 17 as in the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 14
     - psrr_1mhz is 7.51 dB at ss_hot with VREF = 1.5 V and 7.63 dB at 0.9 V, where M6 has 0.81 V across it, so the voltage across M6 is not the cause. With M6's gate made to follow VDDA ideally it becomes 33.5 dB. A 70 pF capacitor from the gate of M6 to VDDA gives 6.5 dB and 25.6 deg of phase margin at ff_cold with VREF = 0.9 V.
     - major
     - The sizer's nodal model predicts the VDDA-to-BIAS transfer with the loop closed, and with it the ripple sidebands at 2.4 GHz, which ``ardent-sizer size`` prints and writes into ``sizes.json`` ("Supply ripple on SKY130"). The PSRR at 1 MHz follows the loop gain, |1 + T| at 1 MHz being 6.8 dB at ss_hot, 10.8 dB at tt and 14.5 dB at ff_cold. The gate capacitor stays a dead end, and the attempts at psrr_1mhz are the next step of the plan.
     - ``make ripple KIT=sky130`` on 4774d71, in which the predicted sidebands at 1 MHz meet a .tran of the extracted top cell within 0.60 dB at tt and ss_hot with VREF = 1.5 V, the run's PSRR at 1 MHz being 10.97 dB and 6.96 dB ("Supply ripple on SKY130"). ``tests/test_ripple.py::test_supply_transfer_meets_the_psrr_bench`` holds the model's 1 MHz PSRR to the psrr bench within 0.5 dB in CI. The stretch row psrr_1mhz stays missed (6.97 dB at ss_hot after extraction, printed by ``signoff run``) until its recorded attempts, step 5 of the plan's order of work.
   * - 15
     - A resistor-fed reference gives the SG13G2 class-A source 99.3 uA at ss_hot and 161.8 uA at ff_cold (3.63 V, -40 C), so the 1.5 mA row caps the ss_hot diode current at about 0.86 mA.
     - major
     - The op-amp sizer holds the block's quiescent current against the row at every corner and VREF point, and before the network is sized it hands the network sizer the rest of the row as a ceiling on the quiescent diode current (1.333 mA on SKY130, least at ff_cold). The SG13G2 class-A source, its reference and its ceiling on the +10 dBm current come with the SG13G2 buffer.
     - ``tests/test_opamp.py::test_current_row_just_past_the_block_fails_the_sizer``, ``::test_diode_ceiling_leaves_the_row_less_the_sized_block``, ``tests/test_sizing.py::test_diode_ceiling_moves_the_pick_to_another_array`` and ``::test_diode_ceiling_under_every_network_that_reaches_the_target_fails``. The SG13G2 part stays open under ``sizer:sizing:opamp`` in ``signoff/pending``.
   * - 16
     - The SKY130 top cell's AM/PM from -20 dBm to +10 dBm is +0.31 deg at tt with VREF = 1.5 V, so a Verilog-A model with no AM/PM passes a 0.5 deg test, and -20, 0 and +10 dBm are nodes of the table's grid.
     - major
     - The generator will unroll the tables into code, and the test will compare deviations between table points within 0.01 dB and 0.05 deg, with planted patches that reverse, zero or swap the AM/PM.
     - Not built yet: ``views:*`` in ``signoff/pending``.
   * - 17
     - Applying the locked cubic to I and Q apart makes a two-tone envelope's IM3 and compression terms 4/3 too large (+2.5 dB), and the result turns with the carrier's phase.
     - major
     - The envelope equivalent of the cubic is y = x (a1 + 3/4 a3 |x|^2), checked once against the RF cubic's IMD3, and the two-tone comparison states the network's memory floor.
     - Not built yet: ``study:imd3_two_tone`` in ``signoff/pending``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - B1
     - The kit's sky130_fd_pr__diode_pd2nw_05v5 card sets rs_int = 600e-12 and ngspice divides it by the area in um^2, so a 10 um anode has 6e-12 ohm in series. Its conductance leaves about 1e-5 A of error in the KCL of the DC solution. Whether ngspice then converges depends on the matrix order: the schematic netlist at ff_cold and VREF = 0.9 V found no DC point with the default solver, and the extracted netlist found none with KLU. Where it converges, the point can still be wrong. With the card as it stands, the one-anode schematic at tt and VREF = 0.9 V carries 34.7 uA in the diode against 38.4 uA in Rb, and at ss_hot and 0.9 V 96.3 uA against 84.2 uA. Ten anodes found no DC point at five of the six points and at the sixth carried 142 uA against 231 uA. The same card sits under every later bench (tran, op, loop).
     - major
     - Every simulation places each pd2nw_05v5 with rs_int = 0, as the kit's own ESD wrapper does. signoff's benches get it from the command bench of row 11, and the project's own runs (the tests, the anode recovery study, the PNP comparison, the Figure 2 study and the sizer) from the same runner, through one function (``spice.without_series_term``). This is the design's model choice: a real 6 ohm per anode moves the loss by 0.02 dB (third review). ``make loss-check`` is retired, because signoff's sparam figures are now made with rs_int = 0 on signoff's own extraction, which is all that the check measured. The listed miss ``misses:card_dc_point_ff_cold`` is retired with it, because that point now stops as void in under a second. The card as it stands is run only by the tests that show its faults and by one comparison run of the anode recovery study.
     - ``signoff run`` (sparam at six points after extraction, 0.446 dB to 1.547 dB on the sizer's pick, and the ten_anodes fault at 1.863 dB to 2.831 dB, both by value, and the tran bench at three points). In the same runs the command holds Rb current to diode current within 1 % in one .op of the netlist that each run used (``--anode-balance``), and ``tests/test_spice.py::test_bench_command_holds_the_current_law_at_the_anode`` shows it failing a netlist with 10 kOhm from the anode to VSS. ``tests/test_anode_balance.py::test_rb_current_equals_diode_current`` holds Rb current to diode current within 1 % in one .op of the netlist that the sparam bench ran, at all six points for one and for ten anodes, and ``::test_rb_current_matches_a_hand_calculation`` holds the Rb current to (VREF - anode) / 4 kOhm. ``::test_card_as_it_stands_breaks_the_law_or_is_void`` shows the card's fault at the same twelve points, and ``tests/test_spice.py::test_card_as_it_stands_at_ff_cold_is_void`` is the retired miss. The currents quoted above come from a scratch run of the same measure (``anode_balance.measure``) outside the tests.
   * - B2
     - The forward-biased p+ anode in its n-well is also the emitter of the vertical PNP to the substrate. In a scratch run of the kit's pnp_05v5 at 0.8 V and tt, 76.8 uA of 83.0 uA of emitter current went to the substrate, so most of the anode current returns through the p-substrate to the tie, not through the n+ ring. Neither that path nor the well's resistance is in the diode card, in LVS or in the extraction with "c".
     - major
     - A closed p+ substrate ring (``substrate_ring``) is drawn around the diode's n-well at difftap.11 (0.13 um) and joined to the cathode ring and to VSS. From the kit's pwell sheet resistance (4.4 kOhm per square in the Magic technology file) the lateral path to the ring is 11.9 ohm, and the spread under a uniformly fed well adds about 155 ohm, so we take 12 ohm to 170 ohm. In the PNP comparison at tt and VREF = 1.5 V, that range moves the pnp card's loss by 0.03 dB, its expansion from 5.576 dB to 5.500 dB and its phase deviation from +18.31 to +17.78 degrees, while the transit time of the same card adds 5.4 dB of loss. The model uncertainty that each datasheet will carry is therefore the card's, and its table is in "Diode card against the vertical PNP card", section "Model uncertainty on the rows". Under the pnp card the loss row fails at both VREF points.
     - ``tests/test_primitives.py`` (the ring is one closed tap ring around the whole n-well, at the rule's gap, at the least and the drawn anode), drc and lvs of pd_network in ``signoff run``, "pd_network on SKY130" (section "Substrate ring") for the estimate, and ``python3 studies/pnp_comparison/run.py`` with "Diode card against the vertical PNP card" for the comparison. The datasheet that carries the uncertainty is open under ``views:*``.

   * - B3
     - With the PMOS mirror sized at its own current density, its source-gate voltage (1.08 V at ss_hot) exceeded that of M6 (0.89 V), so D1 sat 0.2 V below D2 and M1 ran near its knee. A step on VDDA then moved the two pair currents by different amounts, which the mirror can't cancel, and the DC PSRR was 46 dB at ss_hot with VREF = 1.5 V, 51.5 dB at tt and 16 dB in the slow and cold crossing (``python3 studies/buffer/run.py sky130`` on 0ab9d25). Current sources made ideal in a scratch copy left it at 47 dB, so the bias was not the cause.
     - major
     - The sizer sizes the mirror for the source-gate voltage of M6 at ss_hot, so both pair drains sit alike.
     - ``signoff run`` on cf83533 on the schematic: 65.7 dB at worst, 72.6 dB at worst over the 10 mismatch samples, and the study's slow and cold crossing at 71.3 dB ("pd_buffer on SKY130", sections "Topology" and "Headroom crossings").
   * - B4
     - A loop-gain probe needs the feedback wire open to the bench. With FB closed inside pd_buffer, a bench could only open it with an ideal source in the cell or by editing the netlist that signoff hands it. signoff also hands a command bench the netlist of one cell, so a bench of pd_buffer gets no pd_network.
     - major
     - pd_buffer has a fifth port FB, the gate of M1, and the top cell joins FB to BIAS. The loop bench (cell pd_buffer) appends our own schematic netlist of pd_network as its load (``ardent-sizer bench ... --load``). The load at the loop's frequencies is Rb, the diode and Cdec, which the extraction of pd_network changes by its wiring capacitance on BIAS.
     - ``tests/test_buffer.py`` (ports and the tie in the top cell), ``tests/test_benches.py`` (the probe on a two-pole stand-in against its closed form, and the --load option), and the loop bench in ``signoff run``.
   * - B5
     - The closed loop found no DC point with the runner's counts at tt and VREF = 0.9 V on the first hand design and at ff_cold and VREF = 1.5 V on the sized one: spice3 gmin stepping failed, then source stepping, and the runner voided the run at ngspice's transient operating point.
     - major
     - The buffer benches set ngspice's adaptive gmin stepping (gminsteps = 1) with itl1 = 500, itl2 = 500 and srcsteps = 200 in their own .options line, which overrides the runner's. The runner still voids any run that falls back to the transient operating point.
     - Every buffer bench of ``signoff run`` on cf83533, the mismatch samples included, and every run of ``python3 studies/buffer/run.py sky130`` on cf83533, none void.
   * - B6
     - Both SKY130 FET cards have a W bin edge at 5 um, where ngspice's tie-break takes the lower bin, so a table swept at 5 um and a finger drawn a hair wider would use different cards.
     - minor
     - The SKY130 finger is 4 um, inside the 3 um to 5 um bin, and a check reads the bins from the kit's models and refuses a finger on an edge.
     - ``tests/test_gmid.py`` (a finger on the bin edge and one just clear of it).
   * - B7
     - The small-signal model of the sizer gave 5 deg to 6 deg more phase margin than ngspice, because BSIM4 puts about a third of cgg into a drain-gate transcapacitance, which the model left out.
     - minor
     - The gm/ID tables store the drain-gate transcapacitance (cdg, a magnitude, because BSIM4 and PSP 103 sign it oppositely), and the model carries it with gmb.
     - "pd_buffer on SKY130", section "Predicted against ngspice": within 0.1 dB and 1.1 deg at every corner and VREF on cf83533.
   * - B8
     - The plan's 46 dB from the first stage alone is out of reach at a practical size. At VREF = 1.5 V the pair sits 0.78 V above its body, where nfet_01v8 gives at most about 280 for gm/gds at ss_hot, and with the mirror and the level-shift sink the tables give at most 45.5 dB, or 46 dB with a mirror of over a thousand fingers.
     - major
     - The sizer holds the sum of both stages with the row's 3 dB of margin (row 4). The DC gain row itself is unchanged.
     - ``tests/test_opamp.py::test_first_stage_just_past_the_tables_fails`` and row 4.
   * - B9
     - The first hand design of the buffer put its nulling resistor's zero near the unity crossing. Its loop gain rose again to -0.4 dB near 50 MHz where the phase passed -180 deg, and in runs of ``benches/tran_top.sp`` on that design BIAS oscillated at about 60 MHz under the +10 dBm tone at tt and ff_cold.
     - major
     - RZ puts the zero on the output pole, gm6 / (Cdec + CC), and the sizer holds 10 dB of gain margin at every point as well as the phase margin.
     - ``tests/test_opamp.py::test_gain_margin_of_a_three_pole_loop_against_its_closed_form``, and on cf83533 the loop bench at tt and VREF = 1.5 V, -35 dB where the phase passes -180 deg, with ``benches/tran_top.sp`` settling at all three corners.
   * - B10
     - The network faults were fitted to the default design. On copies of 0881920 with one change to ``spec/sky130.toml`` each, ``make signoff`` ended FAIL on blocks whose rows passed or stood in ``signoff/pending``. With anode_um = 25 (one 25 um anode, Rb 3 x 2 kOhm, 1.887 dB and 0.904 dB after extraction) rb_16k's eight segments left gain_expansion passing, and with anode_um = 5 (two 5 um anodes, 1.486 dB and 0.716 dB) ten_anodes left insertion_loss passing.
     - major
     - The faults follow the drawn design. larger_anodes draws the anodes at the least whole micrometre of side at which the model puts the worst loss 0.5 dB past the row (at most 50 um), and added_rb_segments the fewest Rb segments at which it puts the worst expansion 0.2 dB short of the row (at most ten times the sizer's count). On one anode of 25 um or more no Rb string reaches the 0.2 dB, because the anode's junction capacitance alone still expands the network. At 25 um signoff still catches the fault by value, and at 28 um it does not, where the clean block also fails insertion_loss after extraction ("Network faults on variant specifications").
     - ``tests/test_fault_strength.py`` (seven variants and both faults, by the model alone, with ``misses:added_rb_segments_anode_25`` and ``misses:added_rb_segments_anode_28``), and ``make variants`` on 942acfa: every variant but anode_28 SIGNOFF OPEN with every fault caught by value, and anode_28 FAIL under ``misses:variant_anode_28_loss``.
   * - B11
     - The kit table read Magic's rule names one at a time, so a rule named as a sum, such as "poly contact spacing to P-diffusion < 0.235 um (licon.9 + psdm.5a)", was never read. The first pfet drawn by ``mos_fingers`` kept its gate contacts licon.14 (0.19 um) from the p+ diffusion, and Magic's full rules failed it ten times.
     - major
     - The table reads a sum of two rule names as one rule, and ``mos_fingers`` keeps a pfet's gate contacts the larger of licon.14 and licon.9 + psdm.5a from its diffusion.
     - drc of pd_buffer and predistorter in ``signoff run`` on 3249093 (Magic and KLayout, no violation).
   * - B12
     - The op-amp sizer wrote resistor segment lengths to 1 nm (20.839 um), which the 5 nm grid can't draw, so the layout of pd_buffer refused RREF.
     - major
     - The sizer rounds each segment to the kit's grid, which moves RREF by under 0.01 %, and the build refuses a length off the grid.
     - ``tests/test_buffer.py::test_a_segment_length_off_the_grid_fails_the_build``.
   * - B13
     - With the layout of predistorter, signoff hands the benches a flat extraction with no pd_network inside, and the check of the current law at the anode, which opened pd_network on its own, stopped every psrr, op and tran_top run with "unknown subckt".
     - major
     - On a flat predistorter the check places a 0 V source between the anode net and each diode's terminal and compares what they carry with the diodes' junction current. Nothing else carries DC at the anode, so that is Rb's current, and under the Rb short it is still defined.
     - ``tests/test_anode_balance.py`` (the probes of a flat netlist, diodes on two anode nets, a netlist of neither cell), every run of predistorter in ``signoff run`` on 3249093, and one hand calculation: 174.08 uA through 3999.9 ohm against 174.32 uA in the probes at tt with VREF = 1.5 V.
   * - B14
     - The extracted predistorter holds 274 transistors where the schematic holds ten with nf, and tran_top ran past its 90 s guard at ss_hot under two jobs.
     - major
     - The tran bench's guard is 400 s and its budget 8 minutes. One run took 104 s on one core.
     - ``signoff run`` on 3249093: spec in 118 s, faults in 296 s.
   * - B15
     - signoff runs no antenna rules ("Not checked: antennas"), and the specification asks for the kit's full rules. Magic's own antenna check with the kit's file does not cover them all: it never applies the poly and licon lines, and it counts a contact array as one cut.
     - major
     - The own check of "Antenna check": Magic's run with the kit's file must report nothing, and a trace in KLayout holds every gate net that reaches no diffusion to each line of the kit's file, stage by stage. ``make test`` runs it on pd_buffer and predistorter, and proves from the GDS that pd_network holds no gate.
     - ``tests/test_antenna.py`` (metal 1, li, poly and contact cases on either side of their lines, each against its hand ratio within 1 %, a tied net, garbled Magic output, a technology file without its rules, a missing or garbled GDS), and ``make antenna`` in ``.ci/run``: worst margin 54.4 in both cells.
   * - B16
     - The runner's time-out path had no test, so a runner that ignored its guard would have survived.
     - minor
     - A test runs the runner against a stand-in ngspice that never ends. ngspice now runs in a session of its own, and a stop kills the whole group, because a stand-in that left a child holding the pipe kept the first version of the runner waiting for the child.
     - ``tests/test_spice.py::test_a_run_that_never_ends_fails_at_its_guard`` (three stand-ins, one of them with a child that holds the pipe, each failing with "ngspice ran past 2 s" within 12 s).
   * - B17
     - The cj_cb_swap fault ran ``.venv/bin/python``, so it failed without its fault wherever ``VENV`` pointed elsewhere, as the Makefile allows.
     - minor
     - The fault runs ``make equation_one``, which takes the Python of the build.
     - The fault cj_cb_swap in ``signoff run``.
   * - B18
     - "predistorter on SKY130" gave the mismatch rows three corners and the PNP card's uncertainty to expansion alone.
     - minor
     - The note names tt for them, and the loss under that card.
     - The note's sections "Sign-off after extraction" and "Not checked".

Review of the model and the network sizer
-----------------------------------------

One fresh reviewer read the model, the card readers, the tran bench, the sizer, their tests and notes on 29df06a and 2a56ecc, with mutants and runs of their own. The rows below are its findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The model's phase deviation was printed and written with its sign, and nothing compared it with ngspice. With the sign flipped in ``model.predict`` every test passed and the sizer printed -1.19 degrees beside ngspice's +0.92.
     - major
     - The sizer's confirmation holds the model's phase deviation to ngspice's within 0.5 degrees, which catches a wrong sign wherever the deviation is larger than a quarter degree.
     - ``tests/test_sizing.py::test_confirmation_holds_the_model_to_ngspice`` (just inside and just past each bound, and a swapped sign) and ``::test_model_phase_deviation_meets_ngspice_where_it_is_large`` (four anodes, 6 kOhm and 9.25 pF at ss_hot, where the model leads by more than 2 degrees).
   * - R2
     - The sizer's confirmation condition could be replaced by ``if False`` with every test passing, because its test only made the bench raise.
     - major
     - The confirmation is tested from each side of each bound with a stand-in bench.
     - ``tests/test_sizing.py::test_confirmation_holds_the_model_to_ngspice``.
   * - R3
     - The model took Cj at V0. In the Figure 2 case at 25 um the phase deviation came out +0.97 degrees against ngspice's -0.53, and at ff_cold on the sizer's pick the sign was wrong too.
     - major
     - The capacitance is the fundamental of the depletion charge over the swing, the mean of C(V0 + V1 cos t) 2 sin^2 t, which is C(V0) for a small swing (``model.swept_capacitance``). The plan's wording (Cj at V0) is the small-signal case of it. At 25 um the model now gives -0.08 degrees against -0.53, and on the sizer's pick it meets ngspice within 0.03 degrees at every corner.
     - ``python3 studies/figure2/run.py sky130`` and ``python3 studies/prediction/run.py sky130`` ("The paper's model and the network sizer"), and the tests of row R1.
   * - R4
     - The docs on 2a56ecc described a pick that the build no longer made, after the recovery limit moved to the slowest corner.
     - major
     - Every figure in "The paper's model and the network sizer" and "pd_network on SKY130" was rerun on d7c0607 and names that commit.
     - The runs named in both notes.
   * - R5
     - The recovery limit was held at the drawn Rb and Cb. At a target of 0.5 dB the pick recorded 0.111 while ss_hot reached 0.146.
     - major
     - Held at the corner where Rb x 2Cb is longest, from the kit's corner values (fixed on 2a56ecc, before the review ended).
     - ``tests/test_sizing.py::test_recovery_is_held_at_the_slowest_corner``, in both corner orders.
   * - R6
     - ``predict sg13g2 --anode-um 25 --rb-ohm 1000 --cb-pf 7.4 --bias-v 2.5`` failed with "no root found", because the junction's bracket was taken from the current at the terminal voltage, about -2.4e20 V for the corner branch. 37 of 72 points failed, all at 2.5 V or 3.6 V.
     - minor
     - The bracket runs from one volt and the swing below zero to one volt above the terminal voltage. The model-card test now takes its operating point from the model's own DC solve, and the second solve that ``diode.Branch`` held for it is removed.
     - ``tests/test_model.py::test_predict_holds_at_the_ends_of_its_range`` on both kits, and a scratch run of the same 72 points (three corners, four anodes, two Rb, three biases) on d7c0607, where none fails.
   * - R7
     - A failed re-size left the old sizes.json in place, and ``ardent-sizer build`` then built the old counts. The test of the whole write could not fail.
     - minor
     - The sizer removes sizes.json before it starts, and a failed write leaves neither the file nor its partial copy. make stopped at the sizer before, so CI was not exposed.
     - ``tests/test_sizing.py::test_failed_size_removes_earlier_sizes`` and ``::test_interrupted_write_leaves_no_file``.
   * - R8
     - The model-card test held current and capacitance to 1 %, and the capacitance temperature law referred to the card's tref (1.06 % off at ss_hot) passed at tt and ff_cold.
     - minor
     - 0.2 %, against the 1e-5 at which the branches meet ngspice.
     - ``tests/test_cards.py::test_branches_meet_ngspice_at_the_operating_point``.
   * - R9
     - Rows 1, 8 and 9 of this table and the notes cited documents by file name, and the card tables named a command that fails without ``PYTHONPATH``.
     - minor
     - Cited by title and section, and the command given in full.
     - This table and "The paper's model and the network sizer".

Review of the buffer and its sizer
----------------------------------

One fresh reviewer read the gm/ID tables, pd_buffer, the op-amp sizer, the benches, their tests and the signoff configuration on d12145c, with runs of its own in a clone. It judged both changes of architecture sound: the FB port, because FB drives only the gate of M1 and no ideal element is needed in the cell, and the loop bench's own schematic netlist of pd_network as load, because the extracted pd_network in its place moved the phase margin by at most 0.12 deg and the gain not at all. The rows below are its findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - ``tests/test_buffer.py::test_the_runner_counts_alone_leave_the_loop_without_a_dc_point`` looked for the buffer benches' old .options line, so it failed once adaptive gmin stepping was added, and ``make test`` stopped at its pytest stage.
     - major
     - The test matches the line as the benches now write it.
     - The test, on 9a3cc94, and ``.ci/run`` on a clean clone of 9a3cc94.
   * - V2
     - The sizer failed only when its estimate at ss_hot with VREF = 1.5 V left a device out of saturation. With ``vref_v = [0.8, 1.5]`` it wrote a design whose tail M5 sat in triode at every corner at 0.8 V (0.152 V across it against 0.183 V at tt) and predicted 81.2 dB there. A final gain check was missing too.
     - major
     - Before it returns, the sizer checks every device at every corner and VREF point against its saturation voltage, and the sizing corner's least predicted gain against the row and its margin (``opamp._checked``). The 50 mV margin is held at the headroom point, where the first stage and M6 are sized. At VREF = 0.9 V the tail keeps 41 mV to 54 mV in the reviewer's runs, in weak inversion, where BSIM4's saturation voltage is itself conservative.
     - ``tests/test_opamp.py::test_a_vref_that_starves_the_tail_fails_the_sizer`` and ``::test_gain_row_just_past_reach_fails_the_sizer`` (60.9 dB and 61.5 dB fail, where 60.6 dB passes).
   * - V3
     - The project row bias_sag and its goal had only a max, and ``as_printed`` turns off signoff's guard against a max met only by a negative value, so a stand-in whose BIAS rose by 49.7 mV under drive passed.
     - minor
     - The row and the goal bound the sag from -20 mV to 20 mV, because a rise of BIAS moves the expansion as a fall does.
     - ``signoff run`` (goals) on the schematic: -0.62 mV at ss_hot with VREF = 1.5 V.
   * - V4
     - Design review rows 3, 4 and 7 read "Not built", and ``signoff/pending`` cited a note that did not exist yet.
     - minor
     - Rows 3, 4 and 7 name their tests and runs, row B8 gives the reason for the changed gain split, and "pd_buffer on SKY130" holds the study's figures with the run that made them.
     - This table and "pd_buffer on SKY130".

Review of the layout and the top cell
-------------------------------------

One fresh reviewer read the layouts of pd_buffer and predistorter, the LEF writer, the guard ring check, the benches moved onto the top cell, the current law at the anode on the flat top cell and the new faults on 3249093, with runs of its own in a clone. It found the floorplan as the plan asks (network at the top with the RF ports on the Cb plates, Cdec between network and buffer, every buffer gate inside one closed ring, the MIM banks outside it, every port labelled on metal in the top cell), DRC and LVS clean on two other plans, and each fault caught for its own reason. The rows below are its findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - On the flat top cell the check of the current law at the anode placed its 0 V probes in series with the diodes, so it compared each diode with itself. With 10 kOhm planted from the anode to VSS in the extracted predistorter, sparam_top gave 0.964 dB (1.547 dB clean) and the check passed at 0.00 %, where the same leak on pd_network alone fails at 54.78 %.
     - major
     - The probes sit on every branch that can carry DC at the anode net (Rb's segment, a plain resistor, a MOS drain or source), and the check holds both the current of all of them and Rb's current alone against the junctions. An element of unknown kind on the anode fails the check. Under the Rb short a MOS drain is on the anode, the anode is BIAS, and only the sum is held.
     - ``tests/test_anode_balance.py::test_a_leak_at_the_anode_of_a_flat_top_cell_breaks_rb_against_the_diodes`` (the leak fails Rb against the diodes, the clean cell passes both), ``::test_a_mos_terminal_on_the_anode_leaves_rb_out_of_the_deck``, ``::test_an_element_of_unknown_kind_on_the_anode_fails``, and the fault rb_short_current in ``signoff run``.
   * - L2
     - Every riser landed through one cut at each end. At ff_cold, VREF = 1.5 V and +10 dBm the supply is 0.575 mA in the reviewer's .tran, 120 % of one via2's 0.48 mA (the kit's technology LEF at Tj = 90 C), BIAS is 0.403 mA through one via2 and one via3 (84 %), and each M6 source landing carries about 0.26 mA through one via (91 % of 0.29 mA).
     - major
     - The kit table reads each layer's average current from the technology LEF. The sizer's largest currents (M6 with the drive current added, the supply and BIAS at +10 dBm) set how many risers each device terminal and port gets, with every cut held to half of the kit's limit, because the kit states it at 90 C and the block is specified to 125 C. A bar joins the tops of a port's risers and carries its label. M6's terminals now have two risers per unit, BIAS two, and VDDA and VSS three.
     - ``tests/test_layout_buffer.py::test_every_terminal_has_risers_enough_for_its_current`` and ``::test_output_risers_against_a_hand_calculation`` (0.5423 mA in M6 at ff_cold, 0.274 mA in the larger unit, two risers of 0.145 mA).
   * - L3
     - signoff extracts capacitance only. In a reviewer's "rc" extraction Magic puts 35.8 ohm between the diode's cathode terminal and VSS (two branches of 71.0 ohm). With that resistor in series with the cathode of the "c" netlist, the tran bench at ss_hot with VREF = 1.5 V gives 0.631 dB of expansion against 0.737 dB, and sparam at ff_cold 1.332 dB against 1.547 dB. An "rc" run of the tran bench ran past its 400 s guard.
     - major
     - Left as it is in sign-off, because the row still holds by 0.131 dB with the resistor and the well's share of the anode current is the uncertainty of row B2, where most of it leaves through the substrate as the vertical PNP's collector current. The figure is carried beside that row's card comparison as a model uncertainty of the expansion.
     - The reviewer's runs on 3249093 ("predistorter on SKY130", section "Not checked").
   * - L4
     - The layout failed on nearby sizes (M6 of 120, 180 or 250 fingers, M7 of 50 or 80), with "no riser position left for MS2.0 drain", because a single-finger drain left one riser position and the port risers at the middle were claimed first.
     - major
     - Every drain bar spans its whole diffusion, the port risers stand in windows of their own in the port order, and the narrowest windows are claimed first.
     - ``tests/test_layout_buffer.py::test_other_finger_counts_draw_every_finger`` on those five sizes, and DRC and LVS in a scratch ``signoff run --only drc,lvs`` with M6 of 120 and M7 of 50 fingers on 7115cce.
   * - L5
     - One via1 was the guard ring's only tie to VSS. With it removed, the guard ring check and ``signoff run --only drc,lvs`` both passed.
     - minor
     - The VSS track runs across both sides of the ring, where a metal 2 patch with a via array ties it on each side. The check now traces the net of the ring's metal 1 through metal 4 and requires the label VSS on it.
     - ``tests/test_guard_ring.py::test_ring_with_no_label_on_its_metal_fails`` and ``::test_ring_on_another_net_fails``, and ``tests/test_layout_buffer.py::test_a_guard_ring_cut_off_from_vss_fails_the_check``, which cuts the ties of the drawn pd_buffer.
   * - L6
     - M1 and M2 stand side by side as whole units, their centroids 45.3 um apart, and M3 and M4 in different rows, with no dummies. The mismatch rows use random samples only, so they can't show a gradient.
     - minor
     - Not built. An interdigitated pair with dummies needs a primitive of its own, and the note says what the mismatch rows do not cover.
     - "predistorter on SKY130", section "Sign-off after extraction".

Review of the antenna check
---------------------------

One fresh reviewer read the antenna check, its cases and the two runner repairs on ad17150, with Magic runs of its own on drawn cases and Magic's source. It found the plane-to-line mapping of the kit's file, the reading of Magic's gate rectangles through turns and mirrors, and the make target sound. The rows below are its findings and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - A1
     - The check read Magic's printed ratio as the plane's own ratio. Magic prints it normalised to its largest limit (400), so the check failed 22 um of li on the least gate (70.4 against 75 by hand) as "ratio 377.4 over 75" and held the contacts to 0.0225 instead of 3. Magic itself does apply the li line: 26 um (83.1) fails its own run.
     - blocker
     - The check no longer reads ratios from Magic. Magic's run gives its verdict, and the ratios come from the check's own trace.
     - ``tests/test_antenna.py::test_li_on_either_side_of_its_line`` (22 um passes at the hand ratio within 1 %, 26 um fails by Magic).
   * - A2
     - Magic takes a contact array as one region: 50 mcons on the least gate's net (22.9 against 3 by hand) passed its own run.
     - blocker
     - The trace measures every cut layer's area on each gate net.
     - ``tests/test_antenna.py::test_contacts_on_either_side_of_their_line`` (3 mcons pass at 1.8, 10 fail at 5.0).
   * - A3
     - Magic never applies the poly line (50) or the licon line (3): 20 um of poly on the least gate (120.6 by hand) passed.
     - major
     - The trace starts at poly and licon, where every gate net counts.
     - ``tests/test_antenna.py::test_poly_past_its_line_fails_where_magic_checks_no_poly`` (120.2 by hand and by the trace).
   * - A4
     - The trace passed through resistor bodies (29.18 um^2 of poly under poly_rs on NB), and it tied a net down on every plane once it reached diffusion on any.
     - minor
     - Poly under poly_rs and the MIM dielectric carry nothing, and each stage traces only the layers patterned so far.
     - The staged trace in ``ardent_sizer/checks/antenna.py``, and the tied case of ``tests/test_antenna.py``, which counts at poly and licon and is tied from li on.
   * - A5
     - The report counted gate rectangles as nets (6 tied and 2 checked in pd_buffer, which has 5 gate nets).
     - minor
     - The trace counts its own nets.
     - The report of ``make antenna``.
   * - A6
     - A cell with 100 gates or more failed on Magic's progress line "100 gates analyzed.".
     - minor
     - The line is a known form.
     - ``tests/test_antenna.py::test_a_violation_is_read_whole``, whose output holds that line.
   * - A7
     - A stand-in ngspice that left a child holding the pipe (``sleep 20`` without exec) kept the runner 20 s past its 2 s guard.
     - minor
     - ngspice runs in a session of its own, a stop kills the group, and the reader's wait after the stop is bounded.
     - ``tests/test_spice.py::test_a_run_that_never_ends_fails_at_its_guard``.
   * - A8
     - No test covered a Magic that can't run, lines after the end mark were not read, and pd_network's line wrote no report.
     - minor
     - A technology file that Magic can't read fails, any line after the end mark fails, and ``--no-gate`` writes its report.
     - ``tests/test_antenna.py::test_a_magic_that_cannot_read_its_technology_fails``, ``::test_garbled_magic_output_fails`` and ``::test_a_cell_with_no_gate_passes_only_as_such``.
