Methods
=======

This page describes how Ixlo characterises its drivers, reduces a route and finds its delay, and gives the figures that were measured for each step. Every figure names the run that made it. The runs were made on 2026-12-19 and 2026-12-20 on an 8-core machine, with ngspice 45 and the kit's combined device models (section ss).

Driver extraction
-----------------

Each driver is extracted from the kit's GDS with Magic 8.3 (``python3 -m ixlo.cells.extract``), with ``extresist`` and ``ext2spice extresist on``. The extraction style is ``ngspice(hrhc)`` of the kit's Magic tech file. The nominal style ``ngspice()`` was measured first and missed the kit median at the hot corner, so the hrhc style was measured next and taken (see Kit medians below). The subcircuit keeps Magic's port order, so every deck connects the ports by name. The same netlists are given to ``signoff`` as the library's ``netlist``.

Characterisation
----------------

``python3 -m ixlo.cells.characterize`` runs one ngspice batch per cell and corner. Its control block loads the models once and loops over the grid with ``alter`` and ``tran``. One transient covers an input rise and an input fall. The input is a straight ramp whose 20% to 80% time equals the index transition. Delay runs from the input's 50% crossing to the output's 50% crossing, and transition is the output's 20% to 80% time, as the kit header defines them.

The transition axis runs from 5 ps to 5 ns. The load axis runs from 0.5 fF to the larger of 3.5 times the cell's max_capacitance and the largest total net capacitance of the routes that the cell analyses (289 fF for inv_2, fit_m3_3000_w3, and 663 fF for buf_8, fit_m3_1000_w3_l570). Both axes start with 8 geometric points. max_capacitance is the load at which the slowest output transition reaches the kit header's default_max_transition (1.5 ns). The grid then gains a point wherever a run at the midpoint of an interval differs from the bilinear value by more than the larger of 2.5% and 1 ps, until no interval misses or an axis holds 15 points. Each interval's midpoint is run at every point of the other axis, so a miss is charged to that interval alone.

Pin capacitance is the input charge over the swing during the input ramp. Leakage is the static supply current times VDD for each input state. Internal energy is the supply energy over the edge window, less leakage over the window and, where the output rises, the load's CV².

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

The current-source model of a driver rests on stage tables, the DC current of each stage over its node voltages, which ``python3 -m ixlo.cells.stages`` measures for all six drivers at both corners. Each axis runs from -0.4 V to VDD + 0.4 V in 40 mV steps (61 points), because the driver pin overshoots the rails by Miller coupling. The structure of each arc and ``when`` state is found from the extracted netlist's devices. The sub-nodes that extresist joins by resistors are merged into nets, the nets that transistor channels join form channel-connected stages, and the stage that holds the output pin is followed back to the input.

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

One batch deck per cell and corner holds every table, as ``dc`` sweeps of two forced nodes with ``alter`` over the third axis. The internal net is forced through a copy of the subcircuit in which its sub-nodes are merged and brought out as a port. At DC no current flows in a gate, so the merge removes only the IR drop of stage 1's own current. The output and the input keep every extracted resistor. In a comparison run of buf_8's forced copy at ss_100C_1v60 with and without its resistors, at 15 bias points, removing them changed the output stage current by 1% to 65%. After the sweeps the same deck runs one operating point per table midway between grid points, and the table's interpolated value is recorded beside ngspice's. Over the 12 cells and corners the worst disagreement was 0.079% (ebufn_2 at ss_n40C_1v60) against a bound of 1% (``python3 -m ixlo.cells.stages --cells buf_8 clkbuf_4 inv_2 nand3_1 mux2i_2 ebufn_2 --corners ss_n40C_1v60 ss_100C_1v60 --jobs 6``, 2026-12-20).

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

Reduction and delay
-------------------

Each route is built as a ladder from the Magic tech file (``ixlo.nets.ladder``), with segments of at most 20 um and at least 10, each a pi section. Wire resistance is scaled to the corner temperature with the kit's tc1 and tc2 about their reference temperature (30 C).

The admittance moments y1, y2 and y3 at the driving point give the pi model (C2 = y2²/y3, R = -y3²/y2³, C1 = y1 - C2). Ceff is iterated on the driver's own tables by matching the charge that a saturated ramp delivers into the pi model up to its 50% crossing, until Ceff moves by less than 0.1% or 30 iterations have been made. The driver delay is the table's delay at Ceff.

The driver slew and the far end come from a Thevenin driver, a saturated ramp behind a resistance Rd. Delay and transition at Ceff leave one of the three source parameters free once its 50% point is anchored at the driver delay. Ixlo therefore also matches the slope of the table's transition against load, taken as a secant over 10% either side of Ceff so that Rd does not jump where Ceff crosses a grid line. The Thevenin source drives the pi model for the driver pin and an order-4 PRIMA model of the ladder for each sink.

Method domain
-------------

On resistive routes a linear Thevenin source is too weak a model of the driver. Its slew comes out slow, and the error grows with the ratio of the pi resistance R to the fitted Rd. Ixlo therefore uses the reduced model for a net only where this ratio is at most 0.061 for every input transition and edge of the net, and where the net's total capacitance is at most the driver's max_capacitance. A net outside that domain is simulated directly in ngspice, with the extracted driver on Ixlo's own ladder, and the report says how many nets took that path.

The limit was measured on the fit route set, which the accuracy benches do not use, with ``python3 benches/domain.py CELL --corner CORNER`` for both drivers at both corners (28 routes, input transitions of 0.03, 0.2 and 0.8 ns, both edges). Each run compares the reduced model with the extracted driver on the reference ladders and gives the largest ratio below which every case lies within 4% (one point inside the 5% bound) on all four figures. The outputs are committed under reports/domain/.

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

The limit is the smallest of the four, 0.061. It will have to be measured again for each new driver, since it was measured on inv_2 and buf_8 only.

Accuracy benches
----------------

The delay bench of each driver compares Ixlo's driver delay, driver slew, far-end delay and far-end slew with ngspice runs of the extracted driver on the reference ladders, which a separate writer builds straight from the route description with segments of at most 5 um. It covers the resistive and unseen route sets at input transitions of 0.06 ns and 0.4 ns, both edges. A case whose ngspice value is 40 ps or more is judged in percent (5%), a shorter one in picoseconds (2 ps). The playback bench runs the extracted driver on the pi model and on the reference ladder in the same batch and compares the driver-output delays. The paths bench times inv_2, 1 mm of met3, buf_8 and 2 mm of met4 into 20 fF with OpenSTA, Ixlo's Liberty and Ixlo's SPEF, against one transistor-level ngspice run.

The figures below come from ``signoff run signoff/ixlo.toml`` of 2026-12-19 on the tables of ``make sample``, which ended in SIGNOFF PASS. Each is the worst over both corners, with the corner where it occurred.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - inv_2
     - buf_8
     - Bound
   * - delay
     - driver delay
     - 1.37% (ss_100C_1v60)
     - 2.06% (ss_n40C_1v60)
     - 5%
   * - delay
     - driver slew
     - 4.02% (ss_n40C_1v60)
     - 1.14% (ss_100C_1v60)
     - 5%
   * - delay
     - far-end delay
     - 1.37% (ss_100C_1v60)
     - 2.06% (ss_n40C_1v60)
     - 5%
   * - delay
     - far-end slew
     - 4.00% (ss_n40C_1v60)
     - 1.14% (ss_100C_1v60)
     - 5%
   * - playback
     - driver-output delay, resistive and unseen routes
     - 0.44% (ss_100C_1v60)
     - 2.34% (ss_100C_1v60)
     - 5%
   * - playback
     - driver-output delay, asymmetric route
     - 0.14% (ss_100C_1v60)
     - 1.75% (ss_100C_1v60)
     - 5%

No reference of the delay bench lay under 40 ps, so every case was judged in percent of its own reference. Of the 17 routes of the delay bench, 7 took the reduced model for inv_2 at ss_n40C_1v60 and 6 at ss_100C_1v60, and 4 took it for buf_8 at both corners. The rest lay outside the domain and were simulated directly. Every direct case agreed with the reference to the 0.01 ps that the bench prints, because both runs simulate the same driver and differ only in the ladder's segment length (20 um against 5 um). These cases therefore test the builder and the direct path, and only the cases on the reduced model test the method. The worst figure of every delay-bench row above came from a net on the reduced model.

The paths bench gave 6.23% at ss_n40C_1v60 and 3.76% at ss_100C_1v60 against its bound of 10%. OpenSTA was low on the input rise at both corners, and within 0.6% on the input fall.

The faults of signoff/ixlo.toml were each caught in the same run. The swapped pi moved buf_8's playback figure on the asymmetric route to 36.9% and 74.5%. The doubled segment failed the ten-segment test. The widened domain failed the delay bench of inv_2.

Speed
-----

``make bench`` times Ixlo's analysis of each unseen route against a direct ngspice run of the extracted driver on the same route's reference ladder (buf_8 at ss_100C_1v60, input transitions of 0.06 ns and 0.4 ns, both edges, no cached result). Each ngspice run holds one route and loads the device models itself, which takes most of its 7 to 11 s. In the run of 2026-12-19, the 4 routes on the reduced model took 27 to 44 ms in Ixlo, 196 to 284 times less than ngspice. The 7 routes outside the domain took 0.9 to 1.2 times as long as ngspice, because Ixlo simulates them directly too. In ``ixlo analyze`` the direct nets of one driver and corner share one batch run, so their model loading is paid once.

Rules for parts not built yet
-----------------------------

These parts stand on signoff/pending. Their rules were settled from cases put to the design, and they bind the parts when they are built.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - Benches of clkbuf_4, nand3_1, mux2i_2 and ebufn_2
     - ``make lib`` also commits compact characterisation tables of every driver, withheld ones included. The benches read those tables, and CI compares its fresh inv_2 and buf_8 tables with them, because CI characterises only its sample and a bench with no table can't run.
   * - Drawn routes
     - Each wire resistance of a Magic route extraction is scaled to the corner with its layer's tc1 and tc2 when the route is split into segments. Totals are kept exactly before the scaling. A test checks one drawn route's total resistance at both corners.
   * - Coupling glitch, adding aggressors
     - Capacitive glitches of several aggressors add in the linear model at the worst times that their switching windows allow. The 390 ps exclusivity rule applies to inductive coupling only. One two-aggressor case is confirmed by a direct ngspice run.
   * - Coupling glitch, class figure
     - The absolute figure of each class of net is set before the confirming runs, as a stated fraction of the 64 mV budget (4% of 1.6 V), and it is added to the screened peak before the peak is compared with the budget.
