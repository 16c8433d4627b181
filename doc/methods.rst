Methods
=======

This page describes how Ixlo characterises its drivers, reduces a route and finds its delay, and gives the figures that were measured for each step. Every figure names the run that made it. The runs were made on 2026-12-19 and 2026-12-20 on an 8-core machine, with ngspice 45 and the kit's combined device models (section ss).

Driver extraction
-----------------

Each driver is extracted from the kit's GDS with Magic 8.3 (``python3 -m ixlo.cells.extract``), with ``extresist`` and ``ext2spice extresist on``. The extraction style is ``ngspice(hrhc)`` of the kit's Magic tech file. The nominal style ``ngspice()`` was measured first and missed the kit median at the hot corner, so the hrhc style was measured next and taken (see Kit medians below). The subcircuit keeps Magic's port order, so every deck connects the ports by name. The same netlists are given to ``signoff`` as the library's ``netlist``.

Characterisation
----------------

``python3 -m ixlo.cells.characterize`` runs one ngspice batch per cell and corner. Its control block loads the models once and loops over the grid with ``alter`` and ``tran``. One transient covers an input rise and an input fall. The input is a straight ramp whose 20% to 80% time equals the index transition. Delay runs from the input's 50% crossing to the output's 50% crossing, and transition is the output's 20% to 80% time, as the kit header defines them.

The transition axis runs from 5 ps to 5 ns. The load axis runs from 0.5 fF to the larger of 3.5 times the cell's max_capacitance and the largest total net capacitance of the routes that the cell analyses (394.85 fF for inv_2, fit_m2_5000_min_l5, and 663 fF for buf_8, fit_m3_1000_w3_l570). A load axis that a route sets ends at the first number of the Liberty's ten significant digits that lies at least 1e-9 past the route's total (0.3948500004 pF), because the analysis sums the route's ladder in another order and can land a few units in the last place above the route's formula. Both axes start with 8 geometric points. max_capacitance is the load at which the slowest output transition reaches the kit header's default_max_transition (1.5 ns). The grid then gains a point wherever a run at the midpoint of an interval differs from the bilinear value by more than the larger of 2.5% and 1 ps, until no interval misses or an axis holds 15 points. Each interval's midpoint is run at every point of the other axis, so a miss is charged to that interval alone.

The four further drivers were characterised with ``python3 -m ixlo.cells.characterize --cells ebufn_2 mux2i_2 nand3_1 clkbuf_4 --corners ss_n40C_1v60 ss_100C_1v60 --jobs 8`` (2026-12-20). Every grid converged in two to four refinement rounds. Each row gives the grid of every arc in the order of the Liberty (nand3_1 A, B, C; mux2i_2 A0 and A1 in both states, then S in both states; ebufn_2 A, then the enable and disable groups).

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Grids (transition by load)
     - max_capacitance (pF)
   * - clkbuf_4
     - ss_n40C_1v60
     - 9 by 8
     - 0.2511
   * - clkbuf_4
     - ss_100C_1v60
     - 11 by 8
     - 0.3281
   * - nand3_1
     - ss_n40C_1v60
     - 12 by 8, 11 by 8, 11 by 8
     - 0.0500
   * - nand3_1
     - ss_100C_1v60
     - 12 by 10, 12 by 8, 12 by 8
     - 0.0331
   * - mux2i_2
     - ss_n40C_1v60
     - 12 by 8, 12 by 8, 12 by 8, 13 by 8, 9 by 8, 10 by 8
     - 0.0322
   * - mux2i_2
     - ss_100C_1v60
     - 12 by 10, 12 by 11, 12 by 10, 12 by 11, 9 by 8, 10 by 8
     - 0.0255
   * - ebufn_2
     - ss_n40C_1v60
     - 9 by 8, 8 by 8, 12 by 8
     - 0.0558
   * - ebufn_2
     - ss_100C_1v60
     - 11 by 8, 10 by 8, 12 by 13
     - 0.0764

The load axis of inv_2, nand3_1, mux2i_2 and ebufn_2 ends at 394.85 fF, the heaviest route that they analyse (fit_m2_5000_min_l5), which is 3.5 to 15.5 times their max_capacitance, so every Ceff and total capacitance of the route sets lies on their tables. The grids above come from ``python3 -m ixlo.cells.characterize --cells inv_2 buf_8 clkbuf_4 nand3_1 mux2i_2 ebufn_2 --corners ss_n40C_1v60 ss_100C_1v60`` of 2026-12-20 and, for ebufn_2 with its 100 kOhm disable pull, of 2026-12-21. clkbuf_4's ends at 3.5 times its max_capacitance (879 fF and 1148 fF).

Pin capacitance is the input charge over the swing during the input ramp. Leakage is the static supply current times VDD for each input state. Internal energy is the supply energy over the edge window, less leakage over the window and, where the output rises, the load's CV².

An arc without ``when`` must give the delay of its slowest side state, so every side state that passes the input to the output is characterised on the same grid, and each table entry is taken from the state with the longer delay for that edge, with that state's transition and energy. mux2i_2's data arcs were first written that way. Their two side states differ by up to 41% in delay, and the slower state is A1 high for a rising Y and A1 low for a falling Y at every grid point of A0 to Y at both corners (A0 likewise for A1 to Y). A merged arc would take its rise from one state and its fall from the other, which no single state of the circuit shows and which a current-source model of one state cannot follow. Each data arc is therefore written once per side state with ``when`` (``!A1&!S`` and ``A1&!S`` for A0, ``!A0&S`` and ``A0&S`` for A1), as the S arcs are (``A0&!A1`` and ``!A0&A1``). A timer that does not know the other inputs takes the slower arc. None of the six drivers now has an arc that needs the merge.

ebufn_2's three-state arcs need their own stimulus, because a disabled output only floats. Each of the four runs (enable and disable, A high and A low) times one output edge. The Liberty writes one three_state_disable group of TE_B to Z, and lib/withheld/ holds the three_state_enable group (below), each with the rise edge from one run and the fall edge from the other.

.. list-table::
   :header-rows: 1

   * - Run
     - Stimulus
     - Measured
   * - three_state_enable
     - The run starts enabled with Z driven. A fast TE_B edge (50 ps) turns the driver off, a 1 kOhm conductance pulls Z to the opposite rail for at least 1.5 ns and is released, and TE_B moves back 100 ps later at the index transition. Z must lie within 1% of the opposite rail when the edge starts
     - 50% to 50% delay, 20% to 80% transition and internal energy, as for a combinational arc
   * - three_state_disable
     - Z is pulled towards the opposite rail through the disable pull (100 kOhm, below) for the whole run, and TE_B rises at the index transition
     - delay from TE_B's 50% crossing to Z leaving the level it held against the pull by 10% of the swing; the transitions are written as zero and there is no power table
   * - Z capacitance
     - TE_B high, A at each level, Z swept from rail to rail and back by a voltage source with 0.5 ns ramps
     - the mean charge over the swing of the four ramps

The enable delay depends on how long the driver was off before it is enabled. While TE_B is high, the node between the two PMOS devices of the output stack keeps discharging into Z for microseconds, and the enable grows slower all the while. No single table holds every such history, so the three_state_enable group of TE_B to Z is withheld from lib/ixlo_CORNER.lib at both corners and written to lib/withheld/ixlo_CORNER.lib, and no route can name the arc. It stands on signoff/pending with its measured error. Its internal power stays in the Liberty, because the supply energy of an enable moves far less than signoff's factor of 1.35 with the history (3.5% at 0.5 fF between a 1.5 ns disable and the settled state at ss_100C_1v60, in the ngspice runs of the review of this change, 2026-12-21). The withheld tables come from the run above, with the pull held 1.5 ns.

The tristate bench measures the miss. At the lightest load (0.5 fF) and at both ends of the input axis (5 ps and 5 ns), it times the withheld tables of both edges against ngspice runs of its own after three histories: the output held at the opposite rail for 0.5 ns and for 2 us with the driver off, and the settled state, which starts from the operating point with the driver off and the output held. Each run lets the output float for 0.1 ns before the enabling ramp. The maximum step is 0.1 ns, and a breakpoint every 1 ps from the release of the hold to the end keeps the edge finely resolved, so that the whole bench with its twelve enable runs took 86 s and 89 s a corner in the clean-clone ``.ci/run`` of 48877af (2026-12-21). The worst errors of the table over the two transitions and three histories are these, in percent of the run. Each is against the settled state (``python3 -m ixlo.bench.tristate --corner CORNER``, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Table
     - ss_n40C_1v60
     - ss_100C_1v60
   * - cell_rise
     - -11.49% (5 ps)
     - -16.41% (5 ns)
   * - rise_transition
     - +21.46% (5 ns)
     - +25.58% (5 ns)
   * - cell_fall
     - -3.55% (5 ps)
     - -5.36% (5 ps)
   * - fall_transition
     - +9.74% (5 ns)
     - +13.08% (5 ns)

In the same runs, the rise delay of the three histories at ss_100C_1v60 spreads from 629.0 to 789.0 ps at 5 ns and from 90.3 to 103.8 ps at 5 ps, so no single value lies within 5% or 2 ps of all three. The same holds for the rise delay at 5 ps at ss_n40C_1v60 and for both transitions at 5 ns at both corners.

The disable pull must be one that the enabled driver holds within 10% of the swing at every corner, so that the disable delay is timed from a logic level. ``python3 -m ixlo.cells.pull`` finds it from operating points of the extracted cell with TE_B low, Z driven to each rail against a resistor to the other, over the candidates 10, 20, 50, 100, 200 and 500 kOhm, and takes the strongest that holds at both corners. The characteriser and the tristate bench run the same search. The design first named 10 kOhm, which ebufn_2 cannot hold at ss: Z then sat at 0.41 V and 0.57 V with A high, below the output threshold, and cell_fall of the disable group was negative at slow ramps (down to -2.8 ns at 5 ns). The held levels (``python3 -m ixlo.cells.pull``, 2026-12-21) are these.

.. list-table::
   :header-rows: 1

   * - Pull
     - Z high, ss_n40C_1v60
     - Z low, ss_n40C_1v60
     - Z high, ss_100C_1v60
     - Z low, ss_100C_1v60
     - Held within 0.16 V
   * - 10 kOhm
     - 0.405 V
     - 0.358 V
     - 0.569 V
     - 0.465 V
     - no
   * - 50 kOhm
     - 1.335 V
     - 0.075 V
     - 1.362 V
     - 0.099 V
     - no
   * - 100 kOhm
     - 1.473 V
     - 0.038 V
     - 1.480 V
     - 0.050 V
     - yes, the disable pull

With 100 kOhm the disable delay runs from a level within 0.13 V of its rail.

Z carries its capacitance with the driver off (4.9 fF at ss_n40C_1v60 and 5.5 fF at ss_100C_1v60), as a three-state pin must. OpenSTA counts every pin capacitance of a net in its load, the driver's own Z included, although Ixlo's A to Z tables already hold that capacitance inside the extracted netlist. OpenSTA therefore times ebufn_2 into its route plus 4.9 fF or 5.5 fF, a pessimism of the table's slope times that capacitance; Ixlo's own analysis takes the route alone. ``tests/test_sta_nets.py`` checks both parts of OpenSTA's load for every default route and driver: the wire against the ladder (0.1%) and the pins against the Liberty's output pin.

The table below comes from ``make sample`` (``python3 -m ixlo.cells.characterize --cells inv_2 buf_8 --corners ss_n40C_1v60 ss_100C_1v60 --jobs 4``) with hrhc netlists.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Grid (transition by load)
     - max_capacitance (pF)
     - Refinement rounds
     - Wall time (s)
   * - inv_2
     - ss_n40C_1v60
     - 14 by 12
     - 0.1127
     - 3
     - 75
   * - inv_2
     - ss_100C_1v60
     - 15 by 14
     - 0.0868
     - 3
     - 90
   * - buf_8
     - ss_n40C_1v60
     - 10 by 8
     - 0.5049
     - 2
     - 258
   * - buf_8
     - ss_100C_1v60
     - 12 by 8
     - 0.6586
     - 3
     - 273

Every interval met the refinement threshold at the end, so no cell was left out of the Liberty.

Stage tables
------------

The current-source model of a driver rests on stage tables, the DC current of each stage over its node voltages, which ``python3 -m ixlo.cells.stages`` measures for all six drivers at both corners. Each axis runs from -0.4 V to VDD + 0.4 V, because the driver pin overshoots the rails by Miller coupling. Two-axis tables take 40 mV steps (61 points a side). The three-axis output stages take 80 mV steps (31 points a side, every other point of the finer grid), because a 61 by 61 by 61 cube cost about 225 s of one ngspice run per table and set the time of characterisation. The structure of each arc and ``when`` state is found from the extracted netlist's devices. The sub-nodes that extresist joins by resistors are merged into nets, the nets that transistor channels join form channel-connected stages, and the stage that holds the output pin is followed back to the input.

.. list-table::
   :header-rows: 1

   * - Driver
     - Arcs
     - Structure
     - Tables
   * - inv_2, nand3_1, mux2i_2 (A0 and A1)
     - A to Y; A, B and C to Y with the other two inputs high; A0 to Y with S low and A1 to Y with S high, the other data input low
     - one stage
     - I(Vin, Vout)
   * - buf_8, clkbuf_4, ebufn_2 (A to Z with TE_B low)
     - A to X or Z
     - two stages through the inverted input
     - I1(Vin, Vint), I2(Vint, Vout)
   * - mux2i_2 (S), ebufn_2 (TE_B)
     - S to Y when A0&!A1 and when !A0&A1; TE_B to Z with A high and with A low
     - the input gates the output stack directly and through its inverted net
     - I1(Vin, Vint), I2(Vin, Vint, Vout)

One batch deck per cell and corner holds every table, as ``dc`` sweeps of two forced nodes with ``alter`` over the third axis. The internal net is forced through a copy of the subcircuit in which its sub-nodes are merged and brought out as a port. At DC no current flows in a gate, so the merge removes only the IR drop of stage 1's own current. The output and the input keep every extracted resistor. In a comparison run of buf_8's forced copy at ss_100C_1v60 with and without its resistors, at 15 bias points, removing them changed the output stage current by 1% to 65%. After the sweeps the same deck runs one operating point per table midway between grid points on every axis, and the table's interpolated value is recorded beside ngspice's. A three-axis table is checked at six more points: off the grid on one axis at a time with the other two on grid points, and in the end interval of each axis on the side of the first point. The stage conducts there, while at the other end of the input and internal axes it is off (ebufn_2's TE_B to Z when A carries at most 2.2e-4 mA over the last TE_B interval), too little to judge against the floor of 0.01 mA. The bound is 1%. With 40 mV three-axis tables the worst disagreement over the 12 cells and corners was 0.079% (ebufn_2 at ss_n40C_1v60, ``python3 -m ixlo.cells.stages --cells buf_8 clkbuf_4 inv_2 nand3_1 mux2i_2 ebufn_2 --corners ss_n40C_1v60 ss_100C_1v60 --jobs 6``, 2026-12-20). With 80 mV three-axis tables it was 0.357% (ebufn_2 at ss_n40C_1v60, over its seven checks of each TE_B table) and 0.282% for mux2i_2 (``python3 -m ixlo.cells.stages --cells mux2i_2 ebufn_2 --corners ss_n40C_1v60 ss_100C_1v60 --jobs 4``, 2026-12-20), while the two-axis tables kept their figures.

A second deck measures the capacitances from ``ac`` runs at 1 MHz, with each forced node excited in turn. A one-stage arc takes a 9 by 9 grid of its input and output from 0 to VDD. Where an internal net drives the output, the grid spans the internal net and the output, once with the input at each rail, because the output stage switches when the input has reached or nearly reached its new rail. The means are used and the spread is reported. The table below gives the means at ss_100C_1v60 from the same run. The means at ss_n40C_1v60 differ from them by less than 20%.

.. list-table::
   :header-rows: 1

   * - Arc
     - Output (fF)
     - Internal (fF)
     - Input to output (fF)
     - Input to internal (fF)
     - Internal to output (fF)
   * - inv_2 A to Y
     - 2.97
     -
     - 1.62
     -
     -
   * - buf_8 A to X
     - 11.51
     - 18.81
     - -0.18
     - 2.02
     - 3.16
   * - clkbuf_4 A to X
     - 4.69
     - 7.73
     - 0.00
     - 0.55
     - 1.45
   * - nand3_1 A, B, C to Y
     - 4.26, 4.88, 5.36
     -
     - 0.63, 1.08, 1.28
     -
     -
   * - mux2i_2 A0, A1 to Y
     - 9.76, 9.78
     -
     - 1.07, 1.20
     -
     -
   * - mux2i_2 S to Y, when A0&!A1 and !A0&A1
     - 10.02, 9.87
     - 5.76, 5.77
     - -0.01, 0.93
     - 0.90, 0.89
     - 1.42, -0.05
   * - ebufn_2 A to Z
     - 3.11
     - 5.05
     - 0.00
     - 0.40
     - 0.69
   * - ebufn_2 TE_B to Z, A high and A low
     - 4.94, 4.59
     - 3.56, 3.56
     - 0.80, 0.05
     - 0.45, 0.45
     - 0.02, 0.84

A Miller capacitance comes from the row of the node that it charges, so its two matrix entries need not agree. Some means are slightly negative and are used as measured.

In the CI run of 2026-12-20 (``.ci/run`` on a clean clone of b0bd372, with the stage tables on four workers beside the timing tables of the sample), the stage tables took 16 s to 26 s per cell and corner for the one-stage and two-stage drivers, and 556 s to 870 s for ebufn_2 and mux2i_2, whose three-axis tables held 61 by 61 by 61 DC points each, and characterisation as a whole took 14.0 min. With the three-axis tables on the 80 mV grid (``.ci/run`` on a clean clone of afc83e2, 2026-12-21), ebufn_2 took 94 s and 95 s and mux2i_2 127 s and 133 s, and characterisation as a whole took 4.5 min, which the timing tables of buf_8 (244 s and 265 s) now set, against the 7 min of the design's budget.

Kit medians
-----------

The kit median is signoff's reference check: the median error of Ixlo's delay and transition entries against the kit's own tables of the same corner. It must not exceed 10% for extracted netlists. It was measured at both corners before anything else was built on the tables.

.. list-table::
   :header-rows: 1

   * - Extraction style
     - ss_n40C_1v60
     - ss_100C_1v60
     - Run
   * - ``ngspice()`` (nominal)
     - 8.74%
     - 10.25%
     - ``signoff run signoff/ixlo.toml --only reference,arcs,liberty,logic`` on the nominal extraction
   * - ``ngspice(hrhc)``
     - 9.21%
     - 9.89%
     - the same check on a configuration that differs only in its netlists and Liberty (hrhc extraction, characterised afresh)

The hot median of the nominal style was above 9% and above the 10% bound, so the hrhc style was measured. It meets the bound at both corners and is the style Ixlo uses. The hot corner keeps only 0.11 points of margin. The largest contributions come from cell_rise of buf_8 and both delay tables of inv_2 at the hot corner.

With the load axes stretched to 394.85 fF and ebufn_2's disable tables made with its 100 kOhm pull, the medians of all six drivers were 8.61% at ss_n40C_1v60 and 8.75% at ss_100C_1v60 (``.ci/run`` on a clean clone of b748cec, 2026-12-21). Before those changes, with all six drivers in the library, the medians were 8.65% at ss_n40C_1v60 and 8.99% at ss_100C_1v60, over 3980 and 4604 entries that have a kit counterpart (``signoff run signoff/ixlo.toml --only liberty,logic,arcs,reference``, 2026-12-20, with the tables of ``make lib``'s characteriser). The medians of each cell below are taken from the same run's models/reference.CORNER.csv. In those runs the tables of ebufn_2's TE_B to Z enable arcs and of mux2i_2's ``when`` arcs were compared with the kit's arcs of the same pins. With ebufn_2's enable group withheld, the medians of the six drivers are 8.60% at ss_n40C_1v60 and 8.82% at ss_100C_1v60, and signoff's arcs check passes 281 of 281 items (``signoff run signoff/ixlo.toml --only liberty,logic,arcs,reference``, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Cell
     - ss_n40C_1v60 entries
     - ss_n40C_1v60 median
     - ss_100C_1v60 entries
     - ss_100C_1v60 median
   * - inv_2
     - 624
     - 10.70%
     - 784
     - 11.60%
   * - buf_8
     - 288
     - 6.47%
     - 352
     - 5.73%
   * - clkbuf_4
     - 224
     - 3.44%
     - 280
     - 3.23%
   * - nand3_1
     - 868
     - 9.22%
     - 924
     - 12.18%
   * - mux2i_2
     - 1736
     - 9.19%
     - 1884
     - 8.40%
   * - ebufn_2
     - 240
     - 7.11%
     - 380
     - 6.29%
   * - all six
     - 3980
     - 8.65%
     - 4604
     - 8.99%

The bound applies to the whole library at each corner. inv_2 and nand3_1 lie above 10% on their own at the hot corner.

Reduction and delay
-------------------

Each route is built as a ladder from the Magic tech file (``ixlo.nets.ladder``), with segments of at most 20 um and at least 10, each a pi section. Wire resistance is scaled to the corner temperature with the kit's tc1 and tc2 about their reference temperature (30 C).

The admittance moments y1, y2 and y3 at the driving point give the pi model (C2 = y2²/y3, R = -y3²/y2³, C1 = y1 - C2). Ceff is iterated on the driver's own tables by matching the charge that a saturated ramp delivers into the pi model up to its 50% crossing, until Ceff moves by less than 0.1% or 30 iterations have been made. Ceff and the table's delay and transition at Ceff are reported for every net, because they are what a table-based timer sees.

Current-source driver
~~~~~~~~~~~~~~~~~~~~~

The driver pin and the far end come from the driver's stage tables driving the whole ladder. The ladder, with the driver's output capacitance added at its driving node, is driven by a current at that node and reduced by PRIMA. The ladder floats, so the model keeps the mode at rate zero, which carries the total charge, beside four moments of the current-driven ladder (five modes in all). The input is a straight ramp whose 20% to 80% time is the input transition.

Each step advances every mode exactly under a drive current held linear over the step. At the step's end, Newton solves the output (and, for two stages, the internal node) so that the stage currents and the Miller currents agree with the modes. The internal node is integrated with the trapezoidal rule, and the Miller currents are taken as constant over a step, so that the charge each moves is exact. A step is refused when a stage node moves by more than 16 mV or when a Newton iterate leaves a stage table, and it is retried shorter. Newton has 20 iterations, the integration 20,000 steps, and a step 1e-6 ns at the least, and past any of them the net is an error. The 50%, 20% and 80% crossings of the pin and of every sink are found by root search inside the step, on the step's exact response.

The same model then drives a lumped anchor load. Every delay of the net is shifted by the table's delay at the anchor load minus the model's delay into it, and the driver slew is scaled by the table's transition there over the model's. The far-end slew is not scaled by that ratio. Its driver's share, taken to add in quadrature with the wire's share, is replaced by the anchored driver slew, so that the far-end slew is the square root of the model's far-end slew squared, less the model's driver slew squared, plus the anchored driver slew squared. A short net therefore takes the anchored driver slew, and a long resistive net keeps nearly the model's own far-end slew.

Anchor load
~~~~~~~~~~~

The anchor load was chosen on the fit routes, with both candidates run in ``make domain`` (2026-12-20). The table gives the worst error over the fit cases of each driver at each corner (input transitions of 0.03, 0.2, 0.8 and 5 ns, both edges) against ngspice runs of the extracted driver on 5 um reference ladders.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - Anchor
     - Driver delay
     - Driver slew
     - Far-end delay
     - Far-end slew
   * - inv_2
     - ss_n40C_1v60
     - total capacitance
     - 2.78%
     - 2.60%
     - 2.61%
     - 2.58%
   * - inv_2
     - ss_n40C_1v60
     - Ceff
     - 2.62%
     - 2.59%
     - 2.61%
     - 2.55%
   * - inv_2
     - ss_100C_1v60
     - total capacitance
     - 1.89%
     - 1.48%
     - 1.88%
     - 1.48%
   * - inv_2
     - ss_100C_1v60
     - Ceff
     - 1.88%
     - 1.42%
     - 1.88%
     - 1.42%
   * - buf_8
     - ss_n40C_1v60
     - total capacitance
     - 0.96%
     - 3.80%
     - 0.96%
     - 2.29%
   * - buf_8
     - ss_n40C_1v60
     - Ceff
     - 0.96%
     - 5.27%
     - 0.96%
     - 2.51%
   * - buf_8
     - ss_100C_1v60
     - total capacitance
     - 1.30%
     - 5.20%
     - 1.30%
     - 2.68%
   * - buf_8
     - ss_100C_1v60
     - Ceff
     - 1.30%
     - 6.11%
     - 1.30%
     - 2.68%

The total net capacitance is the anchor. With it every fit case at 0.8 ns and below stays within 2.6% on all four figures. Its worst cases are buf_8's 5 ns inputs into the most resistive nets (5.20% of driver slew at ss_100C_1v60), which the domain below takes out of the model. The anchor at Ceff is as good for inv_2 but loses up to 6.11% of buf_8's driver slew (ss_100C_1v60, fit_m2_1000_min_l400 at 5 ns) and up to 3.54% at 0.8 ns on the resistive routes.

Error of the model without its anchor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The anchor removes the model's own offset, which comes from constant capacitances and from the cell's internal resistance. The same runs give the model's own error before the anchor, signed, in percent of the ngspice reference. It is reported without a bound.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - Driver delay
     - Driver slew
     - Far-end delay
     - Far-end slew
   * - inv_2
     - ss_n40C_1v60
     - -0.16 (-0.81 to +1.41)
     - +0.16 (-0.23 to +1.46)
     - -0.15 (-0.76 to +1.41)
     - +0.16 (-0.23 to +1.46)
   * - inv_2
     - ss_100C_1v60
     - -0.15 (-0.73 to +1.11)
     - +0.31 (-0.01 to +1.81)
     - -0.13 (-0.73 to +1.11)
     - +0.30 (+0.03 to +1.81)
   * - buf_8
     - ss_n40C_1v60
     - +0.36 (-2.23 to +7.95)
     - +0.55 (-1.66 to +15.02)
     - +0.36 (-2.23 to +7.95)
     - +0.52 (-0.66 to +15.02)
   * - buf_8
     - ss_100C_1v60
     - -0.47 (-2.56 to +12.48)
     - +0.55 (-0.87 to +15.17)
     - -0.46 (-2.56 to +12.47)
     - +0.55 (-0.20 to +15.17)

Each entry gives the median over the fit cases and, in parentheses, the least and the greatest.

buf_8's own error is largest on a light net with the slowest input (fit_m4_50_min at 5 ns, +12.5% in delay on a rising output and +15.2% in slew on a falling one at ss_100C_1v60). There its internal node's capacitance and the Miller capacitance to the output, which vary by a factor of two to four over the bias grid, are taken as constants.

Drawn routes
------------

The drawn set (nets/drawn.toml) holds seven met2, met3 and met4 routes from 0.5 mm to 3 mm at minimum and three times minimum width, with far-end loads from 10 fF to 100 fF. Two of them turn by 90 degrees and one climbs from met2 to met4 through a via stack. Every route's capacitance with its load stays below 289 fF, where the load axes of nand3_1, mux2i_2 and ebufn_2 end. ``python3 -m ixlo.nets.drawn`` (also run by ``make extract``) draws, checks and extracts every route into build/drawn/, which is never committed.

KLayout's Python module (``klayout.db``, the ``klayout`` package from PyPI, which is also the module of the kit's own Python) places inv_2 as the driver and inv_1 as the receiver from the kit's GDS, and draws each leg on its layer with via stacks from inv_2's Y pin up to the route and down to inv_1's A pin. GDS layer numbers, cut sizes and pad sizes are read from the Magic tech file (its gdsii output style and its drc(full) rules). A label on every metal of every via stack and joint gives Magic a node there. Before extraction, KLayout's region operations check that each leg lies on its named layer and that the merged shapes and cuts join the two pins. One layout serves every driver, because the route's runs start at the mcon on the driver's pin and the driver's own parasitics come from its own extraction.

Magic reads the GDS, flattens it and extracts it in the ngspice() style with ``extresist`` and ``ext2spice extresist on``. ngspice() gives nominal resistance and capacitance, the values from which the tech-file ladders read their sheet resistance and capacitances, so Magic's totals compare directly with the ladders and are scaled to the corner by the same coefficients. ext2spice takes every label of a net as a name of one node and would merge the labelled nodes, so the script removes the route net's ``equiv`` lines from the .ext file before ext2spice runs.

Ixlo reads Magic's netlist as one path of resistors from the driver pin to the receiver pin. A resistor between two metals of one via stack is that cut, and a resistor between two places on one metal is that leg's run. A netlist with no resistor on the route, an open path (a missing via) or an unreadable line is refused with its file and line. Magic writes the net's whole capacitance to the substrate on the driver pin node and each coupling to the cells' nets on its own card. extresist writes that coupling a second time, spread over its resistor nodes, so those copies are left out, and the net's capacitance then equals the .ext file's to within 5 aF on every drawn route. inv_2's own output net (1.16 fF in its own extraction) is taken off the driver pin node, because every driver's extraction holds its own.

The split cuts each metal run into segments of at most 20 um and at least 10, spreads the run's resistance by length and the net's capacitance over the runs by each run's share of the tech-file capacitance, and keeps each cut as one resistor. It checks that its totals equal Magic's to a relative 1e-9 before it scales each run with its layer's tc1 and tc2 and each cut with the kit's model of that cut (mrcl1, mrcvia, mrcvia2 and mrcvia3, whose nominal values are Magic's contact resistances). The result is a ladder like the tech-file one, so the pi model, the current-source analysis and the SPEF take it unchanged, and OpenSTA reads the SPEF of every drawn route with no warning (``tests/test_sta_nets.py``).

The table compares Magic's totals, scaled to each corner as the split scales them, with the tech-file ladder of the same description (``python3 -m ixlo.nets.drawn --compare``, 2026-12-20). The resistance ratio comes from the cuts, which the tech-file ladder does not hold. Without them Magic's metal runs are within 0.1% of the sheet resistance times length over width. Magic's capacitance lies within 0.22 fF of the tech-file estimate (0.14 fF below to 0.22 fF above), from the via pads, the wire ends and the receiver's input net. Neither total includes the far-end load.

.. list-table::
   :header-rows: 1

   * - Route
     - Corner
     - R Magic (ohm)
     - R tech file (ohm)
     - Ratio
     - Of which cuts (ohm)
     - C Magic (fF)
     - C tech file (fF)
     - Ratio
   * - drawn_m2_500_min
     - ss_n40C_1v60
     - 370.94
     - 346.06
     - 1.072
     - 25.04
     - 38.85
     - 38.99
     - 0.996
   * - drawn_m2_500_min
     - ss_100C_1v60
     - 572.55
     - 543.62
     - 1.053
     - 29.18
     - 38.85
     - 38.99
     - 0.996
   * - drawn_m2_2000_w3_turn
     - ss_n40C_1v60
     - 486.40
     - 461.41
     - 1.054
     - 25.04
     - 165.70
     - 165.74
     - 1.000
   * - drawn_m2_2000_w3_turn
     - ss_100C_1v60
     - 753.93
     - 724.83
     - 1.040
     - 29.18
     - 165.70
     - 165.74
     - 1.000
   * - drawn_m3_1500_w3
     - ss_n40C_1v60
     - 89.65
     - 59.26
     - 1.513
     - 30.39
     - 139.78
     - 139.67
     - 1.001
   * - drawn_m3_1500_w3
     - ss_100C_1v60
     - 133.60
     - 96.81
     - 1.380
     - 36.79
     - 139.78
     - 139.67
     - 1.001
   * - drawn_m3_3000_min
     - ss_n40C_1v60
     - 385.93
     - 355.57
     - 1.085
     - 30.39
     - 257.08
     - 257.07
     - 1.000
   * - drawn_m3_3000_min
     - ss_100C_1v60
     - 617.62
     - 580.87
     - 1.063
     - 36.79
     - 257.08
     - 257.07
     - 1.000
   * - drawn_m4_800_min_turn
     - ss_n40C_1v60
     - 130.49
     - 94.82
     - 1.376
     - 35.74
     - 60.88
     - 60.71
     - 1.003
   * - drawn_m4_800_min_turn
     - ss_100C_1v60
     - 199.19
     - 154.90
     - 1.286
     - 44.39
     - 60.88
     - 60.71
     - 1.003
   * - drawn_m4_2500_w3
     - ss_n40C_1v60
     - 134.50
     - 98.77
     - 1.362
     - 35.74
     - 202.57
     - 202.35
     - 1.001
   * - drawn_m4_2500_w3
     - ss_100C_1v60
     - 205.75
     - 161.35
     - 1.275
     - 44.39
     - 202.57
     - 202.35
     - 1.001
   * - drawn_m2_m4_1500_min
     - ss_n40C_1v60
     - 500.13
     - 464.58
     - 1.077
     - 35.74
     - 115.04
     - 114.87
     - 1.001
   * - drawn_m2_m4_1500_min
     - ss_100C_1v60
     - 781.35
     - 737.24
     - 1.060
     - 44.39
     - 115.04
     - 114.87
     - 1.001

Reference of a drawn route
~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's netlist itself can't serve as the delay bench's reference, because it lumps nearly all of the net's capacitance on the driver pin node (115.4 of 117.0 fF on drawn_m2_m4_1500_min), which no wire has. On that netlist unsplit, ngspice disagreed with Ixlo by up to 13.2% in driver delay for inv_2 at ss_100C_1v60, and the review of this plan measured up to 15.6% in driver delay and 21.8% in far-end slew between lumped and spread capacitance (review row R1 of doc/design_review.rst). The reference is therefore written by the reference writer, separately from the split, from Magic's resistors in sections of at most 20 um (at least 10 to a run) with the net's capacitance spread by the same tech-file shares. Sections of 5 um agreed with these to under 0.1 ps on every drawn route and would have added about a third to the ladder nodes of each delay bench. Each resistor is written at Magic's nominal value in a resistor ``.model`` with its layer's or cut's tc1 and tc2 and ``tnom`` at the kit's 30 C, so that ngspice, not Ixlo, scales it to the corner (ngspice ignores the kit's ``tref`` on a resistor model and would scale about 27 C).

The split and the reference agree closely enough that the delay bench judges Ixlo's model on drawn routes, not the split. The split is judged by exact tests instead. They compare the resistance at every run boundary and the Elmore delay to the far end of the split with the reference writer's at both corners, and compare the reference's resistance from end to end in an ngspice operating point with the hand value of each corner. Three deliberate faults (no temperature scaling, runs in reverse order, cuts dropped) are patches under tests/faults/, and ``tests/test_split_faults.py`` applies each to a copy of the tree and checks that the first of those tests fails there.

Method domain
-------------

The model is used for a net only where two measured limits hold for every input transition and edge of the net. The ratio of the pi resistance R to the driver resistance must not exceed the ratio limit. The driver resistance is the slope of the table's delay against load, taken as a secant over 10% either side of Ceff, so that the ratio does not jump where Ceff crosses a grid line. The net's total capacitance must not exceed the load limit, a multiple of the driver's max_capacitance. A net outside either is simulated directly in ngspice, with the extracted driver on Ixlo's own ladder, and the report names the reason. A net heavier than the table's load axis goes direct with no Ceff. Each direct net runs in a deck of its own, with a window sized from that net's own model results (or, for a net past the load axis, from an upper bound of its settling time) and rounded up to whole nanoseconds. Its cached result therefore depends on that net, the driver, the corner and the input transitions alone, so a change to one route runs that route again and leaves every other row exactly as it was. The earlier build ran every direct net of a driver and corner in one batch, which loads the models once but ties every net's result to the others' through the shared window and deck. The tests of this rule run three short nets forced direct and change one load (tests/test_domain.py).

``make domain`` measures both limits on the fit routes, which the accuracy benches do not use (``python3 -m ixlo.bench.domain CELL --corner CORNER`` for each driver and corner, then ``python3 -m ixlo.bench.domain --collect``). Each case is compared with ngspice on the reference ladders, through every arc that the driver's delay bench runs (mux2i_2's S arc in both ``when`` states beside its first arc). The limits are measured for each fit input transition (0.03, 0.2, 0.8 and 5 ns), because the model's error depends on it: buf_8 loses up to 5% of driver slew at 5 ns on the most resistive routes, while the same routes hold within 1% at 0.8 ns and below. At each transition the ratio limit is the largest ratio below which every case keeps all four figures within 4% (one point inside the 5% bound), and the load limit is measured the same way over the cases within the ratio limit. Where no fit case at a transition fails, each limit is the largest value of the fit set there and is a lower bound. A case at a fit transition takes that transition's limits, a case between two takes the smaller limits of the two, and a case outside the fit transitions has none and its net goes direct. The domain must reach at least 25% past the highest ratio of any case of the delay bench. The fit set therefore holds minimum met2 routes longer and more resistive than any bench route (3.5 mm, 4.5 mm and 5 mm with 5 fF, and 3 mm with 40 fF) and, for buf_8 alone, two heavy routes that reach its max_capacitance. The 4.5 mm and 5 mm routes set the load axes of inv_2, nand3_1, mux2i_2 and ebufn_2 at 394.85 fF. ebufn_2 first left them out, because with the 10 kOhm disable pull its three_state_disable tables at ss_100C_1v60 did not converge in 15 load points on an axis stretched to them (``python3 -m ixlo.cells.characterize --cells ebufn_2``, 2026-12-20). The outputs are committed under reports/domain/, and the limits that Ixlo reads are in reports/domain/limits.toml.

The table comes from the domain runs of 2026-12-20 (``python3 benches/domain.py CELL --corner CORNER``), and for ebufn_2 through its A to Z arc alone from ``python3 -m ixlo.bench.domain ebufn_2 --corner CORNER`` of 2026-12-21, with references in 50 um sections at 2.5 ps steps, batched by window as in the delay bench. A ratio limit marked (m) is measured, where a fit case at that transition failed; the others are lower bounds. The load limit is the same at every transition. The reach is the least, over the bench's two input transitions, of the limit that governs that transition over the highest ratio of any bench case there.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - Ratio limit at 0.03 / 0.2 / 0.8 / 5 ns
     - Load limit at 0.03 ns (times max_capacitance)
     - Highest ratio of the delay bench
     - Reach at the bench's transitions
   * - inv_2
     - ss_n40C_1v60
     - 0.757 / 0.758 / 0.757 / 0.406
     - 3.504
     - 0.4876 (res_m2_3000_min, A->Y)
     - 1.553
   * - inv_2
     - ss_100C_1v60
     - 1.002 / 1.003 / 0.965 / 0.493
     - 4.547
     - 0.6442 (res_m2_3000_min, A->Y)
     - 1.498
   * - buf_8
     - ss_n40C_1v60
     - 2.250 / 2.250 / 2.227 / 1.139 (m)
     - 1.313
     - 1.4463 (res_m2_3000_min, A->X)
     - 1.544
   * - buf_8
     - ss_100C_1v60
     - 3.234 / 3.230 / 3.135 / 1.465 (m)
     - 1.007
     - 1.9588 (res_m2_3000_min, A->X)
     - 1.602
   * - clkbuf_4
     - ss_n40C_1v60
     - 0.832 / 0.833 / 0.832 / 0.828
     - 1.572
     - 0.5349 (res_m2_3000_min, A->X)
     - 1.555
   * - clkbuf_4
     - ss_100C_1v60
     - 1.106 / 1.106 / 1.102 / 1.072
     - 1.203
     - 0.7058 (res_m2_3000_min, A->X)
     - 1.565
   * - nand3_1
     - ss_n40C_1v60
     - 0.155 / 0.155 / 0.155 / 0.154
     - 7.902
     - 0.0993 (res_m2_3000_min, A->Y)
     - 1.557
   * - nand3_1
     - ss_100C_1v60
     - 0.235 / 0.235 / 0.235 / 0.235
     - 11.920
     - 0.1508 (res_m2_3000_min, A->Y)
     - 1.556
   * - mux2i_2
     - ss_n40C_1v60
     - 0.365 / 0.365 / 0.365 / 0.354
     - 12.272
     - 0.2345 (res_m2_3000_min, S->Y when !A0&A1)
     - 1.556
   * - mux2i_2
     - ss_100C_1v60
     - 0.482 / 0.482 / 0.481 / 0.469
     - 15.514
     - 0.3095 (res_m2_3000_min, S->Y when !A0&A1)
     - 1.556
   * - ebufn_2
     - ss_n40C_1v60
     - 0.387 / 0.387 / 0.387 / 0.389
     - 7.080
     - 0.2489 (res_m2_3000_min, A->Z)
     - 1.557
   * - ebufn_2
     - ss_100C_1v60
     - 0.503 / 0.503 / 0.503 / 0.504
     - 5.167
     - 0.3233 (res_m2_3000_min, A->Z)
     - 1.557

Every driver reaches more than 25% past its bench routes. ebufn_2 reached only 1.095 and 1.096 (ss_100C_1v60 and ss_n40C_1v60) while it was left out of the longest fit routes, and 1.557 once its 100 kOhm disable pull let its load axis take them (the domain runs of ebufn_2 of 2026-12-21). buf_8's only failing fit cases are at 5 ns, on the most resistive minimum met2 routes, where its limit is 1.139 (ss_n40C_1v60) and 1.465 (ss_100C_1v60). No bench case at 0.06 ns or 0.4 ns is judged by the 5 ns limit, so res_m2_3000_min now stays on the model for buf_8 at both corners.

The first domain run of ebufn_2 at ss_100C_1v60 stopped because the output of the lightest fit route (fit_m2_50_min) left 0 V about 35 ns after its falling edge and swung between 0 V and 0.23 V until the end of the run, with A and TE_B held. A single instance on that route reproduced it with the trapezoidal rule and not with Gear integration, which held the output at 16 nV. Every direct deck (delay bench references, domain references and the analysis's direct runs) now integrates with Gear, and the domain runs above were all made with it.

The delay benches of mux2i_2 and ebufn_2 are the longest runs of sign-off, because their reference batches hold 72 extracted drivers on ladders that settle for up to 62 ns at 5 ps steps. In the sign-off run of commit 5f0e72e (figures under Accuracy benches) they took 18 to 36 min at one corner while other checks shared the machine, and they started only after the first four delay benches, because signoff runs the benches in the order of the rows that use them. Their rows now come first in signoff/ixlo.toml, and each delay bench runs one reference batch for each input transition, side by side. In the sign-off run of commit 2e0c544, with the drawn set added, mux2i_2 took 21.4 min and 25.8 min and ebufn_2 17.1 min and 20.4 min (ss_100C_1v60 and ss_n40C_1v60), the spec check 25.8 min and the whole of ``.ci/run`` 54 min.

With windows of 3.5 times the slowest far end of each load and the batches cut by window (Accuracy benches, below), the 2.5 ps step and the further arcs of mux2i_2 and ebufn_2 added, the clean-clone ``.ci/run`` of commit afc83e2 (2026-12-21, on this 8-core machine with nothing else running) took 18.2 min in all. The table gives its stages and the benches' wall times, each from the start of its command to its last output.

.. list-table::
   :header-rows: 1

   * - Stage
     - Time
     - Design's budget
   * - install and pending list
     - 9 s
     - 3 min with the unit tests
   * - extraction of six drivers and the drawn routes
     - 24 s
     - 1 min
   * - characterisation of the sample, with every driver's stage tables
     - 4.5 min
     - 7 min
   * - signoff run, with the unit tests beside it (7.2 min of one core)
     - 13.1 min
     - 28 min
   * - of which logic, arcs, spec and faults
     - 88 s, 246 s, 632 s and 153 s, partly side by side
     -
   * - delay benches, mux2i_2 and ebufn_2 (ss_n40C_1v60, ss_100C_1v60)
     - 10.5 and 9.2 min, 8.4 and 8.0 min
     -
   * - delay benches, buf_8, nand3_1, clkbuf_4 and inv_2
     - 4.2 and 4.1 min, 3.0 and 2.8 min, 2.8 and 2.4 min, 1.1 and 0.7 min
     -
   * - whole ``.ci/run``
     - 18.2 min
     - 45 min

Accuracy benches
----------------

The delay bench of each driver compares Ixlo's driver delay, driver slew, far-end delay and far-end slew with ngspice runs of the extracted driver on the reference ladders, which a separate writer builds straight from the route description in sections of at most 50 um. It covers the resistive, unseen and drawn route sets at input transitions of 0.06 ns and 0.4 ns, both edges. A case whose ngspice value is 40 ps or more is judged in percent (5%), a shorter one in picoseconds (2 ps). The share of its cases on the model must be at least 90%. The playback figures compare the driver-output delay of the extracted driver on each route's pi model with that on its reference ladder, over the same sets and the asymmetric route. Both sit in the delay bench's batches beside the reference ladders, so the ladders are simulated once (``python3 -m ixlo.bench.playback CELL`` runs the playback batch alone). The delay bench and the domain runs batch their references by input transition and by each load's own window, which is 3.5 times the largest far-end delay plus slew of its reduced models at that transition. The loads of a transition are sorted by window and cut into at most three batches where the costliest batch (loads times window) comes out cheapest, each batch with the longest window of its own loads. A bench runs at most four ngspice processes at a time, the costliest batches first, each at a maximum step of 2.5 ps (Reference sections and time step, below). Direct runs of nets outside the domain, the playback command and ``make bench`` keep both transitions in one batch. The delay bench also covers the drawn set, on references written from Magic's netlists (Drawn routes, above), with no pi model of its own in the batch. The paths bench times inv_2, 1 mm of met3, buf_8 and 2 mm of met4 into 20 fF, and nand3_1, 300 um of met2, mux2i_2, 400 um of met3, ebufn_2 and 500 um of met3 into 10 fF, with OpenSTA, Ixlo's Liberty and Ixlo's SPEF, against one transistor-level ngspice run of each path. Each stage times its driver's first arc with the other inputs tied to that arc's side levels (nand3_1 B and C high, mux2i_2 A1 and S low, ebufn_2 TE_B low). The tristate bench compares ebufn_2's Z capacitance in the Liberty with the mean of small-signal AC runs of the same netlist from rail to rail with the driver off (10%), and the middle point of each disable table with a plain deck of its own (5% or 2 ps).

The delay bench of mux2i_2 also runs its S to Y arc in both ``when`` states on the resistive set at both corners. These cases sit in the same batches as the first arc's, each driver instance wired for its own arc, and count under the same rows and in the share. ebufn_2's delay bench runs its A to Z arc alone, because its enable arc is withheld (Characterisation, above).

The figures below come from ``signoff run signoff/ixlo.toml`` of 2026-12-21, run by ``.ci/run`` on a clean clone of commit afc83e2, with the inv_2 and buf_8 tables that its ``make sample`` had just characterised and the committed tables of the other four drivers. The delay benches cover the resistive, unseen and drawn sets through each driver's first arc, and the resistive set through the further arcs of mux2i_2 and ebufn_2. Each figure is the worst over both corners, with the corner where it occurred. The drawn set's figures below the table come from the earlier run of commit 2e0c544.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - inv_2
     - buf_8
     - clkbuf_4
     - nand3_1
     - mux2i_2
     - ebufn_2
     - Bound
   * - delay
     - driver delay
     - 1.54% (ss_100C_1v60)
     - 2.06% (ss_n40C_1v60)
     - 1.61% (ss_n40C_1v60)
     - 0.66% (ss_n40C_1v60)
     - 1.62% (ss_n40C_1v60)
     - 1.03% (ss_n40C_1v60)
     - 5%
   * - delay
     - driver slew
     - 1.95% (ss_n40C_1v60)
     - 0.86% (ss_100C_1v60)
     - 0.81% (ss_n40C_1v60)
     - 2.19% (ss_100C_1v60)
     - 1.60% (ss_n40C_1v60)
     - 0.44% (ss_n40C_1v60)
     - 5%
   * - delay
     - far-end delay
     - 1.54% (ss_100C_1v60)
     - 2.06% (ss_n40C_1v60)
     - 1.61% (ss_n40C_1v60)
     - 0.66% (ss_n40C_1v60)
     - 1.62% (ss_n40C_1v60)
     - 1.03% (ss_n40C_1v60)
     - 5%
   * - delay
     - far-end slew
     - 1.94% (ss_n40C_1v60)
     - 0.66% (ss_n40C_1v60)
     - 0.81% (ss_n40C_1v60)
     - 2.19% (ss_100C_1v60)
     - 1.60% (ss_n40C_1v60)
     - 0.44% (ss_n40C_1v60)
     - 5%
   * - delay
     - share of cases on the model, least
     - 100% (both corners)
     - 100% (both corners)
     - 100% (both corners)
     - 100% (both corners)
     - 100% (both corners)
     - 100% (both corners)
     - at least 90%
   * - playback
     - driver-output delay, resistive and unseen routes
     - 0.44% (ss_100C_1v60)
     - 2.35% (ss_100C_1v60)
     - 0.56% (ss_100C_1v60)
     - 0.004% (ss_100C_1v60)
     - 0.013% (ss_100C_1v60)
     - 0.015% (ss_100C_1v60)
     - 5%
   * - playback
     - driver-output delay, asymmetric route
     - 0.14% (ss_100C_1v60)
     - 1.76% (ss_100C_1v60)
     - 0.21% (ss_100C_1v60)
     - 0.004% (ss_100C_1v60)
     - 0.010% (ss_100C_1v60)
     - 0.012% (ss_100C_1v60)
     - 5%

The further arcs of the same run stayed far inside the bounds. mux2i_2's S to Y cases were worst at 0.53% of driver delay (when A0&!A1, res_m3_1000_min, 0.4 ns, ss_100C_1v60) and at 0.33% of driver slew (when !A0&A1, res_m2_3000_min, ss_n40C_1v60). Every case lay on the model. With the domain measured for each input transition, buf_8's res_m2_3000_min stays on the model at ss_100C_1v60, where the earlier single limit had sent it direct, so every driver now has all its cases on the model.

The drawn set alone gave these worst figures in the run of 2e0c544, every case on the model:

.. list-table::
   :header-rows: 1

   * - Driver
     - Driver delay
     - Driver slew
     - Far-end delay
     - Far-end slew
   * - inv_2
     - 0.98% (drawn_m2_500_min, ss_n40C_1v60)
     - 1.88% (drawn_m4_800_min_turn, ss_n40C_1v60)
     - 0.95% (drawn_m2_500_min, ss_n40C_1v60)
     - 1.88% (drawn_m4_800_min_turn, ss_n40C_1v60)
   * - buf_8
     - 1.69% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.92% (drawn_m2_500_min, ss_100C_1v60)
     - 1.64% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.76% (drawn_m2_500_min, ss_100C_1v60)
   * - clkbuf_4
     - 1.13% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.55% (drawn_m4_800_min_turn, ss_100C_1v60)
     - 1.11% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.56% (drawn_m4_800_min_turn, ss_100C_1v60)
   * - nand3_1
     - 0.49% (drawn_m4_800_min_turn, ss_n40C_1v60)
     - 0.02% (drawn_m3_3000_min, ss_n40C_1v60)
     - 0.49% (drawn_m4_800_min_turn, ss_n40C_1v60)
     - 0.02% (drawn_m3_3000_min, ss_n40C_1v60)
   * - mux2i_2
     - 0.60% (drawn_m2_2000_w3_turn, ss_100C_1v60)
     - 1.00% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.57% (drawn_m2_2000_w3_turn, ss_100C_1v60)
     - 1.01% (drawn_m2_500_min, ss_n40C_1v60)
   * - ebufn_2
     - 0.46% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.41% (drawn_m4_800_min_turn, ss_n40C_1v60)
     - 0.46% (drawn_m2_500_min, ss_n40C_1v60)
     - 0.41% (drawn_m4_800_min_turn, ss_n40C_1v60)

No reference of the delay bench lay under 40 ps for any driver, so every case was judged in percent of its own reference. Every case of the delay benches lay on the model but the four of res_m2_3000_min for buf_8 at ss_100C_1v60, whose ratio (1.96) is past that corner's measured limit. The worst model cases were short or mid-length nets (unseen_m3_120_w3 for inv_2, unseen_m4_120_min and unseen_m2_2000_min for buf_8), not the resistive ones.

The paths bench gave 6.23% at ss_n40C_1v60 and 3.76% at ss_100C_1v60 against its bound of 10% for inv_2 and buf_8, with OpenSTA low on the input rise at both corners, and 4.33% and 3.68% for the path through nand3_1, mux2i_2 and ebufn_2.

The faults of signoff/ixlo.toml were each caught in the same run. The swapped pi moved buf_8's playback figure on the asymmetric route to 36.9% and 74.6%, the doubled segment failed the ten-segment test, the anchor's delay shift with the wrong sign moved buf_8's worst driver delay to 4.88% at ss_100C_1v60 and 5.37% at ss_n40C_1v60, and the inverted slew scale of the anchor moved buf_8's worst driver slew to 15.95% and 16.97%. The sign fault is a narrow catch, because the shift that the anchor applies to the bench's nets is at most about 4% of their delay.

SDF of the timed paths
~~~~~~~~~~~~~~~~~~~~~~

The paths bench also times each path with an SDF that Ixlo writes. OpenSTA reads the SDF on top of the same Liberty, Verilog and SPEF, and its path delay for each input edge is compared with the same ngspice run as the Liberty and SPEF timing (``sdf_path_error_pct``, bound 10%). The SDF holds an IOPATH for each stage, from the input pin of the stage's arc to its output pin, with Ixlo's driver delay for each output edge. It also holds an INTERCONNECT from that output pin to the next stage's input pin, or to the output port after the last stage, with Ixlo's far-end delay less its driver delay. Values are in ns (TIMESCALE 1ns), with the same value for min, typ and max.

Each stage is analysed with ``analyze_routes`` as any route is, so a net outside the model's domain is simulated directly. A route that ends on a cell pin carries that pin's capacitance from the Liberty being timed, rise_capacitance for a rising edge and fall_capacitance for a falling one, which is the load that OpenSTA adds to the SPEF's net. The last route keeps its own load on the output port. The side inputs are held at the levels of the stage's first arc, as in the Verilog and the ngspice deck.

The rising and the falling path input are carried through the chain separately. The first stage sees the path's input transition, and each later stage sees the far-end slew of the stage before for the edge that reaches it, following each cell's sense. The two output edges of a stage therefore come from opposite path edges after an inverting stage. A stage whose analysis gives no value stops the bench.

OpenSTA lists every arc with and without an SDF value. The bench fails on any warning or error, on any line of OpenSTA's output that it does not recognise, and on any driver or route of the path that took no value. The only arcs allowed to go without one are the input port's net, which has no route, and the arcs from the tied side inputs. The bench also checks that each arrival equals the sum of the SDF's values along the path, to their rounding.

The figures below come from ``python3 -m ixlo.bench.paths --path PATH --corner CORNER`` of 2026-12-21, run alone with the committed Liberty and Ixlo's own models and netlists. Every stage and edge lay on the model.

.. list-table::
   :header-rows: 1

   * - Path
     - Corner
     - path_error_pct
     - sdf_path_error_pct
   * - inv_buf
     - ss_n40C_1v60
     - 6.23%
     - 6.42%
   * - inv_buf
     - ss_100C_1v60
     - 3.76%
     - 3.75%
   * - nand_mux_ebuf
     - ss_n40C_1v60
     - 4.38%
     - 5.41%
   * - nand_mux_ebuf
     - ss_100C_1v60
     - 3.76%
     - 5.16%

In every case both timings are low against ngspice. The worst SDF figure of nand_mux_ebuf is on the falling path input at both corners.

Reference sections and time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference writer cuts a tech-file route into pi sections of at most 50 um (``MAX_SEGMENT_UM`` in ixlo/nets/reference.py). A drawn route keeps the split's own sections, at most 20 um and at least 10 to a metal run. Every direct run takes its maximum transient step from ``direct.max_step``, which is a twentieth of the fastest 0-100% input ramp and never more than 2.5 ps. Both transitions of the delay bench (0.06 ns and 0.4 ns) therefore run at 2.5 ps. The cap is reached at a 0.03 ns input.

Both values were chosen with ``python3 -m ixlo.bench.convergence CELL --corner CORNER --section-um L --max-step-ps S``. For one driver and corner, the script runs the references of every route of the delay bench (the unseen, resistive, drawn and asymmetric sets) three times: at L and S, with the sections halved, and with the step halved. Halving the sections halves the drawn sections too and doubles their floor. Each setting runs in one batch per input transition, with each batch's window sized from Ixlo's models as the delay bench sizes it. For every route, the script prints the largest move of driver delay, driver slew, far-end delay and far-end slew over both transitions and both output edges. It ends with the worst move of each halving and the wall time of each batch. A setting holds when neither halving moves any measure by more than 0.1 ps. ``--max-step-ps`` takes one value for both batches, or one for each transition. ``--drawn-section-um`` sets the drawn section length.

The step decides the setting. Halving the old 5 ps step moved the measures by up to 0.32 ps. The 0.4 ns batch moved about as much as the 0.06 ns batch, and for that reason both batches keep one step. At 2.5 ps the worst move was 0.093 ps. The section length matters much less. Halving 50 um sections moved no measure by more than 0.025 ps. Halving 100 um sections moved buf_8's driver slew on asym_m2_2000_min by 0.099 ps at ss_100C_1v60, too close to the bound to be taken, and the 50 um run at the same corner and windows took no longer. Halving the 20 um drawn sections moved no measure by more than 0.003 ps, and halving 40 um ones by 0.005 ps. The drawn rule could be coarser, but it stays the split's, which tests/test_split.py checks.

Every row below is one run of the script on 2026-12-20, with the driver, corner, L and S of the row. Where two steps are given, ``--max-step-ps`` took both. The 40 um row also passed ``--drawn-section-um 40``. The other rows kept the drawn sections at 20 um. Each worst move names the route and the measure that set it. A wall time is that of one batch of the 25 references alone, without the pi models and further arcs that the delay bench adds to its batches. The machine was shared with characterisation and domain runs of other work (up to 16 other ngspice processes), and the wall times carry that load. The first seven rows sized windows at six times the slowest far-end delay plus slew, and the last six at 3.5 times, the delay bench's present rule. Compare wall times only between rows with the same windows.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - L (um)
     - S (ps), 0.06 ns and 0.4 ns
     - Windows (ns)
     - Worst move, L halved (ps)
     - Worst move, S halved (ps)
     - Wall times at L and S (s)
   * - buf_8
     - ss_n40C_1v60
     - 20
     - 10 and 40
     - 11 and 12
     - 0.003 (asym_m2_2000_min, driver slew)
     - 7.51 (unseen_m2_260_min, far-end slew, 0.4 ns)
     - 42.8 and 20.6
   * - buf_8
     - ss_n40C_1v60
     - 20
     - 5 and 10
     - 11 and 12
     - 0.003 (asym_m2_2000_min, driver slew)
     - 0.80 (drawn_m2_500_min, driver slew, 0.4 ns)
     - 98.5 and 65.4
   * - buf_8
     - ss_n40C_1v60
     - 40 (drawn 40)
     - 2.5
     - 11 and 12
     - 0.010 (asym_m2_2000_min, driver slew)
     - 0.088 (unseen_m2_120_min, far-end delay, 0.06 ns)
     - 203.3 and 215.7
   * - buf_8
     - ss_n40C_1v60
     - 100
     - 2.5
     - 11 and 12
     - 0.064 (asym_m2_2000_min, driver slew)
     - 0.088 (unseen_m2_120_min, far-end delay, 0.06 ns)
     - 126.2 and 121.3
   * - buf_8
     - ss_100C_1v60
     - 100
     - 2.5
     - 11 and 11
     - 0.099 (asym_m2_2000_min, driver slew)
     - 0.093 (unseen_m2_120_min, far-end slew, 0.4 ns)
     - 200.8 and 207.4
   * - buf_8
     - ss_100C_1v60
     - 50
     - 2.5
     - 11 and 11
     - 0.025 (asym_m2_2000_min, driver slew)
     - 0.093 (unseen_m2_120_min, far-end slew, 0.4 ns)
     - 153.8 and 152.5
   * - mux2i_2
     - ss_n40C_1v60
     - 50
     - 2.5
     - 83 and 84
     - 0.008 (res_m2_3000_min, far-end delay)
     - 0.074 (unseen_m4_120_min, far-end slew, 0.06 ns)
     - 719.9 and 661.4
   * - buf_8
     - ss_n40C_1v60
     - 50
     - 2.5
     - 6 and 7
     - 0.016 (asym_m2_2000_min, driver slew)
     - 0.088 (unseen_m2_120_min, far-end delay, 0.06 ns)
     - 86.8 and 105.4
   * - buf_8
     - ss_n40C_1v60
     - 5 (old)
     - 5 (old)
     - 6 and 7
     - 0.001 (drawn_m2_m4_1500_min, driver slew)
     - 0.276 (unseen_m2_120_min, far-end slew, 0.4 ns)
     - 72.6 and 88.0
   * - buf_8
     - ss_100C_1v60
     - 5 (old)
     - 5 (old)
     - 6 and 7
     - 0.003 (drawn_m2_m4_1500_min, driver slew)
     - 0.323 (unseen_m2_120_min, driver slew, 0.06 ns)
     - 79.5 and 87.9
   * - mux2i_2
     - ss_n40C_1v60
     - 5 (old)
     - 5 (old)
     - 49 and 49
     - 0.001 (drawn_m3_3000_min, driver delay)
     - 0.204 (unseen_m3_2000_w3, far-end delay, 0.06 ns)
     - 348.1 and 353.1
   * - buf_8
     - ss_100C_1v60
     - 50
     - 2.5
     - 6 and 7
     - 0.025 (asym_m2_2000_min, driver slew)
     - 0.093 (unseen_m2_120_min, far-end slew, 0.4 ns)
     - 97.0 and 109.7
   * - mux2i_2
     - ss_n40C_1v60
     - 50
     - 2.5
     - 49 and 49
     - 0.008 (res_m2_3000_min, far-end delay)
     - 0.070 (unseen_m4_120_min, far-end slew, 0.06 ns)
     - 372.1 and 340.4

With the same windows, the chosen setting cost mux2i_2 about what the old one did (372.1 s and 340.4 s against 348.1 s and 353.1 s), and it cost buf_8 about a fifth more (86.8 s and 105.4 s against 72.6 s and 88.0 s at ss_n40C_1v60, 97.0 s and 109.7 s against 79.5 s and 87.9 s at ss_100C_1v60). The finer step costs about what the longer sections save, and this change alone does not shorten CI. mux2i_2 was not run at ss_100C_1v60, and the other four drivers were not run.

The new step applies to every direct run, because ``direct.run`` takes ``direct.max_step`` unless a caller passes a step of its own. It applies to the delay bench's reference batches, the domain bench's reference batches (``ixlo.bench.domain``, which ran its slower transitions at 10 ps before), the direct runs of nets outside the domain (``ixlo/delay/domain.py``), the playback command and ``make bench``. The last three keep both transitions in one deck and take the step of the faster one. The convergence runs covered only the routes of the delay bench. The sign-off figures above were made with 5 um sections and 5 ps steps and were not run again for this change.

The earlier Thevenin driver
---------------------------

The first build drove the pi model and the PRIMA model of the ladder with a Thevenin source, a saturated ramp behind a resistance Rd fitted to the table's delay, transition and transition slope at Ceff. Its driver slew came out slow on resistive nets, so its domain, measured in the same way on the fit routes of that build (28 routes, input transitions of 0.03, 0.2 and 0.8 ns), held only where R was at most 0.061 times the fitted Rd. These figures are from ``python3 benches/domain.py CELL --corner CORNER`` of 2026-12-19 on that build.

.. list-table::
   :header-rows: 1

   * - Driver
     - Corner
     - Largest ratio within 4%
     - Worst error at or below 0.061
     - Worst error above 0.061
   * - inv_2
     - ss_n40C_1v60
     - 0.0613
     - 3.97%
     - 21.2%
   * - inv_2
     - ss_100C_1v60
     - 0.0751
     - 3.37%
     - 22.1%
   * - buf_8
     - ss_n40C_1v60
     - 0.1156
     - 3.17%
     - 56.6%
   * - buf_8
     - ss_100C_1v60
     - 0.1095
     - 2.23%
     - 69.7%

In ``signoff run signoff/ixlo.toml`` of 2026-12-19 on that build, 7 of the 17 routes of the delay bench took the Thevenin model for inv_2 at ss_n40C_1v60 and 6 at ss_100C_1v60, and 4 took it for buf_8 at both corners. The rest were simulated directly. The worst figures were 1.37% (inv_2) and 2.06% (buf_8) in driver delay, 4.02% and 1.14% in driver slew, 1.37% and 2.06% in far-end delay and 4.00% and 1.14% in far-end slew.

Speed
-----

``make bench`` times the model per net against a batched direct ngspice run of the same nets (buf_8 at ss_100C_1v60, the 17 routes of the unseen and resistive sets, input transitions of 0.06 ns and 0.4 ns, both edges, no cached result). The model's time per net holds its four cases, each with its anchor run, on tables read once. The direct run holds every net in one batch and loads the models once. In the run of 2026-12-20 on an otherwise idle machine the direct batch took 227 s, or 13.35 s per net, and the model 0.155 s per net on average and 0.176 s at most, so the model was 86 times faster on average and 76 times on its slowest net. That falls short of the goal of 100 times, which stands on signoff/pending. Most of the model's time goes to the integrator's Python loop and its table lookups.

Rules for parts not built yet
-----------------------------

These parts stand on signoff/pending. Their rules were settled from cases put to the design, and they bind the parts when they are built.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - Coupling glitch, adding aggressors
     - Capacitive glitches of several aggressors add in the linear model at the worst times that their switching windows allow. The 390 ps exclusivity rule applies to inductive coupling only. One two-aggressor case is confirmed by a direct ngspice run.
   * - Coupling glitch, class figure
     - The absolute figure of each class of net is set before the confirming runs, as a stated fraction of the 64 mV budget (4% of 1.6 V), and it is added to the screened peak before the peak is compared with the budget.

Return path
-----------

The return-path screen drives each slice of nets/slices.toml with the current-source models of all its drivers together, on the slice network reduced by PRIMA with one current port for each driver (order 4 block moments, one mode at rate zero for each floating signal). Each driver is anchored to its table's delay at its signal's whole capacitance (ground, straps, coupling to its neighbours and its load), as the delay model anchors a net, and the same shift is added with straps and with ideal rails. The input transition is 0.06 ns.

The far end is read against the midpoint of the two strap nodes at the far end, the receiver's own rails. Read against the tap's ground, the far end crossed its threshold sooner with resistive straps than with ideal rails on every slice that was run (-0.9% to -6.1% in direct runs of four buf_8 signals on 1 mm and 2 mm of met3 at both corners, 2026-12-21), because the return current lifts the far-end strap nodes in the direction of the edge. The screen also reads the far end against each strap node alone, and the verdict takes the larger of those two readings, which differ from the midpoint only where the straps differ (doc/design_review.rst, row J1).

The direct confirmation runs the extracted drivers on the same slices, written by a writer of its own (``ixlo.screens.slice_direct``) in 50 um pi sections with the far end read by a behavioural probe against the same midpoint. Halving the sections to 25 um moved no far-end delay by more than 0.01 ps and no push by more than 0.01 points on the four-signal buf_8 slices at 1 mm and 2 mm at both corners. One batch holds every slice of one driver set at one corner, both cases side by side, so a corner takes three batches (buf_8 with six slices, inv_2 and clkbuf_4 with four each), run three at a time.

The table gives each slice's worst push at each corner from ``python3 -m ixlo.bench.return_path --corner CORNER`` at bb10447 (2026-12-21). The direct decks of that run came from build/cache, where a run of the same deck text made them the same day (347 s at ss_100C_1v60 and 389 s at ss_n40C_1v60 on a loaded machine, the buf_8 batch setting both). The direct column gives the direct push of the screen's worst signal and edge, or the worst direct push where the screen has none. The worst disagreement over every slice, signal and edge was 0.32 points at ss_n40C_1v60 (m3_inv2_1mm_r102, s3 rise, 0.65% against 0.34%) and 0.09 points at ss_100C_1v60 (m2m3_buf8_1mm, s2 fall), against a bound of 1 point. Every 0.98 slice pushed more than its 1.02 twin on every signal and edge, in the screen and in the direct runs. inv_2 on 2 mm of met3 carries 604 fF a signal, past its table's last load of 395 fF, so the screen has no anchor there and those two slices stand on signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slice
     - Screen, worst rail (%)
     - Screen, midpoint (%)
     - Direct, midpoint (%)
     - Margin (%)
     - Verdict
   * - ss_n40C_1v60
     - m3_buf8_1mm_r102
     - 1.41
     - 1.41
     - 1.39
     - 4
     - within
   * - ss_n40C_1v60
     - m3_buf8_1mm_r098
     - 1.47
     - 1.47
     - 1.45
     - 4
     - within
   * - ss_n40C_1v60
     - m3_buf8_2mm_r102
     - 3.93
     - 3.93
     - 3.92
     - 4
     - within
   * - ss_n40C_1v60
     - m3_buf8_2mm_r098
     - 4.10
     - 4.10
     - 4.09
     - 4
     - over
   * - ss_n40C_1v60
     - m3_inv2_1mm_r102
     - 1.04
     - 1.04
     - 1.04
     - 4
     - within
   * - ss_n40C_1v60
     - m3_inv2_1mm_r098
     - 1.09
     - 1.09
     - 1.09
     - 4
     - within
   * - ss_n40C_1v60
     - m3_inv2_2mm_r102
     - 
     - 
     - 2.10
     - 4
     - not screened
   * - ss_n40C_1v60
     - m3_inv2_2mm_r098
     - 
     - 
     - 2.19
     - 4
     - not screened
   * - ss_n40C_1v60
     - m3_clkbuf4_1mm_r102
     - 0.75
     - 0.75
     - 0.73
     - 4
     - within
   * - ss_n40C_1v60
     - m3_clkbuf4_1mm_r098
     - 0.78
     - 0.78
     - 0.76
     - 4
     - within
   * - ss_n40C_1v60
     - m3_clkbuf4_2mm_r102
     - 1.79
     - 1.79
     - 1.77
     - 4
     - within
   * - ss_n40C_1v60
     - m3_clkbuf4_2mm_r098
     - 1.86
     - 1.86
     - 1.84
     - 4
     - within
   * - ss_n40C_1v60
     - m3_buf8_1mm_unequal
     - 2.89
     - 1.83
     - 1.82
     - 4
     - within
   * - ss_n40C_1v60
     - m2m3_buf8_1mm
     - 2.35
     - 2.35
     - 2.32
     - 8
     - within
   * - ss_100C_1v60
     - m3_buf8_1mm_r102
     - 2.50
     - 2.50
     - 2.47
     - 4
     - within
   * - ss_100C_1v60
     - m3_buf8_1mm_r098
     - 2.61
     - 2.61
     - 2.57
     - 4
     - within
   * - ss_100C_1v60
     - m3_buf8_2mm_r102
     - 6.88
     - 6.88
     - 6.86
     - 4
     - over
   * - ss_100C_1v60
     - m3_buf8_2mm_r098
     - 7.18
     - 7.18
     - 7.16
     - 4
     - over
   * - ss_100C_1v60
     - m3_inv2_1mm_r102
     - 1.49
     - 1.49
     - 1.49
     - 4
     - within
   * - ss_100C_1v60
     - m3_inv2_1mm_r098
     - 1.55
     - 1.55
     - 1.55
     - 4
     - within
   * - ss_100C_1v60
     - m3_inv2_2mm_r102
     - 
     - 
     - 3.00
     - 4
     - not screened
   * - ss_100C_1v60
     - m3_inv2_2mm_r098
     - 
     - 
     - 3.12
     - 4
     - not screened
   * - ss_100C_1v60
     - m3_clkbuf4_1mm_r102
     - 1.20
     - 1.20
     - 1.18
     - 4
     - within
   * - ss_100C_1v60
     - m3_clkbuf4_1mm_r098
     - 1.25
     - 1.25
     - 1.23
     - 4
     - within
   * - ss_100C_1v60
     - m3_clkbuf4_2mm_r102
     - 2.77
     - 2.77
     - 2.75
     - 4
     - within
   * - ss_100C_1v60
     - m3_clkbuf4_2mm_r098
     - 2.89
     - 2.89
     - 2.87
     - 4
     - within
   * - ss_100C_1v60
     - m3_buf8_1mm_unequal
     - 5.10
     - 3.25
     - 3.22
     - 4
     - over
   * - ss_100C_1v60
     - m2m3_buf8_1mm
     - 4.14
     - 4.14
     - 4.08
     - 8
     - within

Inductance
----------

The inductance screen gives a uniform line its resistance R, its capacitance C to every quiet conductor and its inductance L = er / (c0² C) per unit length, and flags a line whose length lies strictly between tr / (2 sqrt(LC)) and (2 / R) sqrt(L / C). For a flagged line, the same ladder with L in every section is run against the RC ladder in ngspice, and the differences in far-end delay and slew are reported. No route of the six drivers can be flagged, so the inductance bench drives its line from an ideal ramp.

RLC run
~~~~~~~

The run (``ixlo.screens.rlc``) writes the line as pi sections. Each section holds a series R and L of its length, with half its C at each end, and the RC run is the same deck with the L cards left out. An ideal ramp drives the near end through a source resistance, and the far end carries a load. The ramp's 20% to 80% time is tr by the Liberty thresholds of the corner. It rises, holds, falls and holds again, so that one run times both edges. The far-end delay is taken from the ramp's 50% point to the far end's, and the far-end slew from 20% to 80%. Each hold lasts the ramp's 0% to 100% time plus the larger of 40 flight times of the line and 10 times the Elmore delay of its RC ladder, and the run fails unless the far end lies within 1% of its rail before the next edge. The maximum step is a fiftieth of the ramp's 0% to 100% time and a quarter of one section's flight time. The RLC and RC runs take the window and step of the RLC line, so that they differ in L alone. Each run has its own run folder and is cached by its deck text.

An RC run of 1 mm of 10 um met4 behind 1 kOhm into 10 fF (a 10 ps ramp at ss_100C_1v60) lies 0.10% from 0.69 times its Elmore delay in far-end delay and 0.10% from 1.39 times it in slew, because the source sets nearly all of that delay (``tests/test_rlc.py``).

Second writer
~~~~~~~~~~~~~

The check writes the same line a second time (``ixlo.screens.line_reference``) straight from the per-length values, as T sections, twice as many as the first writer's pi sections, with half of each section's R and L on either side of its C. It builds its own ramp, window and step, and times each crossing with a measure of its own. The bench compares the two far-end delays by the rule of the delay benches, in percent of the second writer's delay or of 40 ps where that is shorter, so that the bound of 5% is 2 ps on this line. With L doubled in the first writer alone, the far-end delay at ss_100C_1v60 came to 8.559 ps against the second writer's 5.144 ps, which is judged 8.54% and fails (``tests/test_rlc.py``).

Cases and figures
~~~~~~~~~~~~~~~~~

The bench takes 10 um of met4, whose small R puts the upper bound far above the lower one, and tr = 20 ps. The lower bound is 1.533 mm at both corners. The upper bound is 23.286 mm at ss_n40C_1v60 and 14.254 mm at ss_100C_1v60. Four cases lie 2% either side of each bound, at 1.02 and 0.98 times the lower bound and at 0.98 and 1.02 times the upper. The screen must flag the two cases inside and neither case outside, and a wrong case counts in ``classification_errors`` (bound 0). The RLC run is made on the case just inside the lower bound (1.564 mm), in 50 pi sections, behind 10 ohm into 5 fF. The source lies well below the line's impedance of 41.4 ohm. The second writer runs the same line in 100 T sections, and ``second_writer_delay_error_pct`` has the bound 5%.

The table comes from ``python3 -m ixlo.bench.inductance --corner CORNER`` at commit 8727a51 (2026-12-21), with an empty build folder, so that every deck ran. Both edges gave the same figures to 0.001 ps, and the table gives the rising edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Classification errors
     - RLC far-end delay (ps)
     - RC far-end delay (ps)
     - RLC minus RC, delay (%)
     - RLC minus RC, slew (%)
     - Second writer (%)
     - Bench time (s)
   * - ss_n40C_1v60
     - 0
     - 4.7306
     - 3.2223
     - +46.81
     - -34.94
     - 0.0018
     - 8.6
   * - ss_100C_1v60
     - 0
     - 5.1454
     - 3.6700
     - +40.20
     - -33.04
     - 0.0026
     - 7.9

Just inside the lower bound, inductance lengthened the far-end delay by about 1.5 ps and shortened the far-end slew by a third at both corners. The two writers agree to within 0.001 ps. The bench makes three ngspice runs of at most 100 sections at each corner.
