Design review
=============

The plan was reviewed twice before design work. The first review found the nine faults below, each with a failing case that its reviewer ran in ngspice, and the plan already carries their fixes. The second review found three cases by reading the plan alone. We ran the shortest simulation for the first, and the other two concern parts not built yet. Further rows are faults found while building.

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
     - SKY130 diode sized in metres (area = 625e-12), about 1e12 too small, because the kit library sets scale = 1e-6 and the card takes um^2 and um.
     - blocker
     - Every size is kept in the card's units. The 10 um anode is area = 100, perim = 40, drawn and netlisted from one plan.
     - ``tests/test_network.py::test_diode_in_kit_units``, ``tests/test_primitives.py`` (drawn anode area and perimeter), and lvs of pd_network in ``signoff run``, which compares area and perimeter within 1 %. The model-card test against ngspice is open under ``sizer:model:diode_law``.
   * - 2
     - Loss and expansion picked at tt only. At 25 um and 4 kOhm the loss rises from 1.92 dB at tt to 2.15 dB at ff_cold.
     - major
     - The network sizer must hold the loss row at ff_cold and the expansion row at ss_hot and check all three corners.
     - ``signoff run`` holds insertion_loss at tt, ss_hot and ff_cold after extraction. The sizer is open under ``sizer:sizing:network``.
   * - 3
     - SKY130 input pair in triode at VREF = 1.5 V, loop gain -30 dB, because a gate-drain resistor lifts nothing.
     - blocker
     - Level-shift resistors with their own DC sinks, the output side bypassed.
     - Not built. Open under ``predistorter_sky130:spec:buffer_dc_gain`` and ``study:crossings``.
   * - 4
     - Second stage gives 13 dB to 18 dB, not 20 dB, so the sketch reached only 56.6 dB at 1.71 V.
     - major
     - The first stage gives at least 46 dB at ss_hot from the ss_hot tables, with 3 dB of margin on the gain row.
     - Not built. Open under ``sizer:sizing:opamp`` and ``predistorter_sky130:spec:buffer_dc_gain``.
   * - 5
     - Junction capacitance undefined above the built-in potential at the Figure 2 point.
     - major
     - SPICE's linear extension above FC times PB, as ngspice does.
     - Not built. Open under ``sizer:model:diode_law``.
   * - 6
     - Rb shorted on SG13G2 moves the current from 0.995 mA to 1.040 mA only, so a fault on bias_current is not caught.
     - major
     - lvs first on both kits, then spec:bias_current on SKY130 and spec:bias_error on SG13G2.
     - Not built. Open under ``faults:rb_short``.
   * - 7
     - A starved output lets BIAS sag at high drive, which looks like expansion.
     - major
     - Output device sized for the largest drive current at ss_hot, and bias_sag_mv held to 20 mV as a goal.
     - Not built. Open under ``predistorter_sky130:spec:gain_expansion``, whose tran bench will print bias_sag_mv for the goal.
   * - 8
     - Phase deviation positive at 25 um, about 0.02 degrees at 10 um and 4 kOhm.
     - minor
     - Reported with its sign; the stretch row is expected to stay unmet.
     - Not built. Open under ``predistorter_sky130:spec:gain_expansion`` (the tran bench prints both figures).
   * - 9
     - Series resistance left out of the model, which on SG13G2 removes the expansion.
     - major
     - The model puts the card's series resistance in series with the junction on both kits.
     - Not built. Open under ``sizer:model:diode_law``.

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
     - ``doc/anode_recovery.md`` (``python3 studies/anode_recovery/run.py``). The sizer's limit is open under ``sizer:sizing:network``, the locked study under ``study:imd3_two_tone``.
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
     - The kit's sky130_fd_pr__diode_pd2nw_05v5 card sets rs_int = 600e-12 and ngspice divides it by the area in um^2, so a 10 um anode has 6e-12 ohm in series. Its conductance leaves about 1e-5 A of error in the KCL of the DC solution. Whether ngspice then converges depends on the matrix order: the schematic netlist at ff_cold and VREF = 0.9 V found no DC point with the default solver, and the extracted netlist found none with KLU. Where it converges, the point can still be wrong. At that corner the accepted point of the extracted netlist carries 5.50 uA in the diode, against 9.36 uA with rs_int = 0, and the loss moves by up to 0.09 dB. The same card sits under every later bench (tran, op, loop).
     - major
     - The signoff configuration keeps ngspice's default solver, which converges on the extracted netlist at all six points, and limits each sparam run to 2 minutes so that a hung run fails early. Our own loss check (``make loss-check``) runs the extracted netlist again with rs_int = 0, as the kit's ESD wrapper places the diode, holds it to the limit and to signoff's figures within 0.15 dB, and fails a loss of zero or less. The anode recovery study places the diode the same way and repeats one point with the card's value. The tran and op benches must be checked the same way when they are built.
     - ``signoff run`` (sparam at six points after extraction), ``make loss-check``, and ``tests/test_loss_check.py::test_loss_without_the_series_term_matches_the_card``. The schematic case fails in ``tests/test_loss_check.py::test_card_finds_a_dc_point_on_the_schematic_at_ff_cold``, listed as ``misses:card_dc_point_ff_cold``. The diode currents above come from scratch decks of the review of this landing, outside the project.
   * - B2
     - The forward-biased p+ anode in its n-well is also the emitter of the vertical PNP to the substrate. In a scratch run of the kit's pnp_05v5 at 0.8 V and tt, 76.8 uA of 83.0 uA of emitter current went to the substrate, so most of the anode current returns through the p-substrate to the tie, not through the n+ ring. Neither that path nor the well's resistance is in the diode card, in LVS or in the extraction with "c".
     - major
     - Not fixed yet. The substrate tie must be placed close around the diode, and the substrate resistance estimated, before the tran bench is built.
     - Not covered. Open under ``layout:primitives:sky130`` and ``predistorter_sky130:spec:gain_expansion``.
