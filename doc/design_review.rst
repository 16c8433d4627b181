Design review
=============

Before the design was built, three reviewers worked concrete cases through it, and the plan was fixed after their findings. Each finding below names the failing case that was put to the design, its severity, the fix that the design took, and the test or run that covers it in this repository. Rows whose part is not built yet name that part, and the part stands on signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single charge-matched Ceff ramp has no tail. buf_8 at ss_100C_1v60 into 3 mm of minimum met4 with a 20 fF sink gave delay within 2 to 5% but driver slew 21 to 38% fast, and 1 mm of met2 with 80 fF gave driver slew -38% and far-end slew -35%.
     - high
     - Ceff by charge to the 50% point stays for delay. Slew and the far end come from a Thevenin driver (a ramp behind a resistance fitted to the table at Ceff) that drives the pi model and the PRIMA model. The resistive routes are run first.
     - The delay benches ``delay_inv_2`` and ``delay_buf_8`` at both corners, whose route list holds the resistive set (met2, met3 and met4 at 1 mm with 80 fF and 3 mm with 20 fF). In the first delay-bench run (``python3 benches/delay.py buf_8 --corner ss_100C_1v60`` on 2026-12-19, nominal extraction, before the domain existed) the Thevenin driver slew on the resistive set was still up to 84% slow, so the method's domain was measured (doc/methods.rst, Method domain) and nets outside it are simulated directly. The benches include cases on both sides of the limit. ``tests/test_thevenin.py`` checks the fit against the table at Ceff, and ``tests/test_benches.py`` the limit itself.
   * - R2
     - The grid ended at max_capacitance and 1.5 ns. mux2i_2 at ss_n40C_1v60 on 1 mm of met3 with 100 fF needs Ceff near 185 fF against a table ending near 49 fF, and its output slew of about 5 ns lies past the transition axis.
     - high
     - The axes run to 5 ns and to the larger of 3.5 times max_capacitance and the largest net capacitance in the route sets. max_capacitance is only an attribute. A lookup past the last point is an error.
     - ``tests/test_table.py`` (a lookup just past the last point on either axis fails). The delay benches analyse every resistive and unseen route, so a lookup past a table's end fails the bench. mux2i_2 itself waits for its characterisation (``plan:drivers:mux2i_2``).
   * - R3
     - Six drivers at two corners need about 2,900 transients before refinement, and the 14-point cap allowed up to 86 minutes. The refinement threshold had no picosecond floor.
     - high
     - CI characterises a fixed sample (inv_2 and buf_8). ``make lib`` characterises every driver outside CI and the Liberty is committed. ``[[rebuilt]]`` compares the sample with it. The threshold is the larger of 2.5% and 1 ps, with a cap of 15 points.
     - ``.ci/run`` prints the time of each stage. ``tests/test_characterize.py`` covers the threshold and the cap.
   * - R4
     - The swapped-pi fault was not caught. On 1 mm of met3 with 100 fF the swap moved buf_8's delay by 1.4 to 7.6%, and that route was not in the delay bench.
     - high
     - The asymmetric route is 2 mm of minimum met2 with 100 fF (pi resistance near 1 kOhm). The playback bench on it catches the swap.
     - ``[[fault]]`` ``pi_swapped`` in signoff/ixlo.toml. In the sign-off run of doc/methods.rst it moved the playback figure of buf_8 on the asymmetric route to 36.9% and 74.5%, against a bound of 5%.
   * - R5
     - The doubled-segment fault was invisible, because the direct runs used the same ladder builder and one doubled 20 um segment moves a 3 mm route's totals by 0.67%.
     - medium
     - The direct runs use a separate reference writer with segments of at most 5 um. An own test builds a 10-segment route and compares total R, total C and each segment length with the hand formula to a relative 1e-6.
     - ``tests/test_ladder.py::test_ten_segment_route_matches_hand_formula``, run as the ``[[fault]]`` ``segment_doubled``.
   * - R6
     - The hot corner's kit median sits at the 10% bound (10.2% on a sample with nominal RC extraction), and a missed median can't be pending.
     - high
     - The first characterisation measures the median at both corners first. Above 9% at the hot corner the hrhc extraction style is measured next. The choice and both medians go in doc/methods.rst. A corner that still misses has its Liberty withheld.
     - signoff's reference check at both corners in every CI run. Nominal extraction gave 8.74% cold and 10.25% hot, so the hrhc style was measured (9.21% and 9.89%) and taken. The runs are named in doc/methods.rst.
   * - R7
     - three_state_disable cannot be measured 50% to 50%, because a disabled output floats. The enable arc starts from a floating level.
     - high
     - Enable: Z is preset to the opposite rail with ``.ic``. Disable: Z is pulled to the opposite rail through 10 kOhm, and the delay runs to a 10% departure, with transitions of zero.
     - Not built yet. The tristate bench waits for ebufn_2 (``plan:bench:tristate``, ``plan:drivers:ebufn_2``).
   * - R8
     - Dropping a cell or corner for a miss left its benches without a table, so CI stayed red on gates that may never be pending.
     - high
     - The benches read the characterisation results, not the published Liberty. A cell that fails the arcs check is left out of the Liberty and listed with its error. Results on withheld tables are marked.
     - ``tests/test_benches.py`` runs the bench plumbing for a cell that is missing from the committed Liberty and checks that the output is marked.
   * - R9
     - The exclusivity waiver removed the glitch it should find. A quiet inv_2 victim beside a buf_8 aggressor on 2 mm of met3, with windows 700 ps apart, was waived while its capacitive glitch is near 1 V against 64 mV.
     - high
     - The waivers concern inductive coupling. The capacitive glitch on a quiet victim is never waived.
     - Not built yet (``plan:screens:glitch``).
   * - R10
     - A three-moment pi loses accuracy where its resistance exceeds the driver's (met2, 2 mm with 100 fF, 1.7 kOhm driver: -7.3% in playback).
     - medium
     - Such a class may carry one measured playback figure of at most 10%, with its reason.
     - The playback benches, whose asymmetric route gives its own row at the arc bound of 5%. The sign-off run of doc/methods.rst measured 1.75% for buf_8 and 0.14% for inv_2 there, so no class needed a figure of its own.

Cases from the second review
----------------------------

These cases were found by reading the design. Each is entered with the result of following it through.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Case
     - Case as put
     - Result
     - Covered by
   * - C1
     - In CI only inv_2 and buf_8 are characterised, so build/char holds no tables for clkbuf_4, nand3_1, mux2i_2 and ebufn_2, and their benches, which read build/char, can't run. Old files in a developer's build/ hide this.
     - Holds for the design. It does not bite yet, because only inv_2 and buf_8 have benches. The four drivers need committed characterisation tables, written by ``make lib``, before their benches are added.
     - Not built yet (``plan:char:committed_tables``).
   * - C2
     - Two aggressors 400 ps apart on a 2 mm met2 victim, 50 mV each, add to about 75 mV, because the first glitch has not decayed. A screen that never adds aggressors more than 390 ps apart reports 50 mV and passes the 64 mV budget.
     - Holds for the design. The rule for the glitch screen is that capacitive glitches add in the linear model at the worst times that the switching windows allow, and the 390 ps rule is kept for inductive coupling. One two-aggressor case is to be confirmed directly.
     - Not built yet (``plan:screens:glitch``).
   * - C3
     - A drawn route keeps Magic's nominal resistance at both corners, because only the tech-file ladder builder scales resistance. A 400 Ohm met3 route should be about 496 Ohm at 100 C and 304 Ohm at -40 C.
     - Holds for the design. The rule for drawn routes is that each extracted wire resistance is scaled with its layer's tc1 and tc2 when the route is split, with totals kept before scaling. With tc2 the kit's figures for that route are 494.36 Ohm at 100 C and 302.61 Ohm at -40 C.
     - ``tests/test_split.py::test_review_route_resistance_at_both_corners`` (that 400 Ohm met3 route at both corners) and ``test_drawn_route_resistance_by_layer_at_both_corners``.
   * - C4
     - The glitch row's class figure has no ceiling and is not fixed before the confirming runs, so a screen that reads 30 mV low could pass a net whose real peak breaks the 64 mV budget.
     - Holds for the design. The rule is that each class figure is set before the confirming runs, as a stated fraction of the 64 mV budget, and is added to the screened peak before it is compared with the budget.
     - Not built yet (``plan:screens:glitch``).

Review of the method as built
-----------------------------

The Thevenin fit's third condition, the method domain and the bench figures were reviewed after they were built, by a reviewer who was given only the requirement and the changed plan. The reviewer ran short ngspice decks of the extracted drivers against the reference ladders. The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The domain limit was measured on fit routes with 10 fF sinks at input transitions of 0.03 ns and 0.2 ns only. inv_2 at ss_n40C_1v60 on 178 um of minimum met2 with 250 fF and a 1.0 ns input had a ratio of 0.0563 and a driver slew 6.2% slow. That load lies past inv_2's max_capacitance (113 fF).
     - high
     - A net whose total capacitance exceeds the driver's max_capacitance is outside the domain. The fit set gained four routes with 60 fF and 100 fF, and the domain is measured at 0.03, 0.2 and 0.8 ns.
     - The Thevenin driver is gone. For the current-source model the load criterion is a measured multiple of max_capacitance (F3 below), and the domain is measured at 0.03, 0.2, 0.8 and 5 ns. ``tests/test_benches.py::test_domain_load_just_past`` and the domain runs of doc/methods.rst.
   * - D2
     - The delay bench could not tell a limit set too high. Its worst in-domain case sat at 4.44% up to a ratio of 0.113. 260 um of minimum met2 with 60 fF (ratio 0.075) gave a driver slew 5.4% slow on the reduced model.
     - medium
     - The unseen set gained two routes near the limit (met2, 260 um with 60 fF and 180 um with 90 fF), and a fault raises the limit.
     - The fault ``domain_widened`` caught this for the Thevenin driver. The current-source model's domain leaves no route of the delay bench outside it, so widening it changes no value, and the fault was replaced by ``anchor_sign`` (R13 below).
   * - D3
     - The third Thevenin condition took the slope of the bilinear interval above Ceff, so Rd jumped by up to 7.3% where Ceff crossed a grid line. The path and the reported far slew then moved back and forth with load (200 um of minimum met2, inv_2 at ss_n40C_1v60, 38 fF to 52 fF).
     - medium
     - The slope is a secant over 10% either side of Ceff, and a net takes one path for all its cases.
     - ``tests/test_domain.py::test_ratios_either_side_of_a_grid_line_agree`` (R15 below).
   * - D4
     - The report counted cases, not nets, and its count of unconverged cases could never be non-zero, because the analysis stopped at the first one.
     - low
     - The report counts nets on each path. An unconverged case is reported with no delay.
     - ``tests/test_report.py::test_counts_paths_and_marks``.

The reviewer found no fault in the normalisation of short references to 40 ps, in the third condition's solvability on the eight characterised transition tables, or in a ladder-builder fault hiding behind the direct path.

Second review: the current-source driver
----------------------------------------

The first build sent most long routes to direct ngspice runs, so the Thevenin driver was replaced by a nonlinear current-source driver. The change was reviewed before it was built by a reviewer who got only the requirement and the changed plan and who ran a prototype of the model on the delay bench's routes. The findings below are those of that review, with the test or run that covers each in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Stage tables from 0 to VDD cannot hold the driver pin, which overshoots the rails by Miller coupling on nearly every net (inv_2's pin by 213 mV above VDD and 275 mV below 0 at 0.5 fF with a 5 ps input).
     - high
     - Every stage table axis runs from -0.4 V to VDD + 0.4 V in 40 mV steps. A lookup past an axis end stays an error.
     - ``tests/test_stages.py`` (each axis edge of the 2-axis and 3-axis tables: the end point passes, 1e-9 V past it fails), ``tests/test_csm.py::test_pin_past_the_table_is_an_error``, and the delay benches, which stop on any lookup error.
   * - R12
     - mux2i_2's S to Y arc is not two stages in one of its two ``when`` states, because S gates the output stack directly and through its inverted net.
     - high
     - The structure of each arc and ``when`` state is found from the extracted netlist's devices. An input that gates the output stack directly and through an internal net gets a three-axis output stage. A second candidate internal net is an error for that arc.
     - ``tests/test_structure.py`` (the expected structure of every arc and ``when`` state of the six drivers, a netlist with two candidate internal nets fails). The delay bench of mux2i_2 runs the S arc in both ``when`` states on the resistive set at both corners (the cases named ``(S->Y when A0&!A1)`` and ``(S->Y when !A0&A1)``), under the same rows as its first arc, and ``tests/test_route_arcs.py::test_select_arc_model_matches_a_direct_run`` compares each state with a direct run on unseen_m3_600_min.
   * - R13
     - The fit routes did not reach the bench's most resistive route in ratio, and with the far-end slew scaled by the driver's ratio and the anchor at Ceff, buf_8 lost 4.06% of driver slew on fit_m2_3000_min.
     - medium-high
     - The fit set holds two minimum met2 routes more resistive than any bench route. The far-end slew keeps only the driver's share anchored (C1 below). The anchor load is chosen on the fit routes.
     - The domain runs under reports/domain/, which print the bench routes' highest ratio beside the fit set's, and the share row of each delay bench. The fault ``anchor_sign`` (the anchor's delay shift with the wrong sign) must fail the delay bench of buf_8.
   * - R14
     - A 10% bound on the model without its anchor is broken by the prototype at light loads, so only heavy loads would pass.
     - medium
     - No bound on the unanchored model. Its tables are checked at one off-grid bias point per table against an ngspice operating point (1%), a linear stage into a lumped capacitor against the hand value (0.1%), and the anchored model by the delay bench. The unanchored error is reported per driver.
     - The operating points recorded by every stage run and checked in ``tests/test_stages.py``, ``tests/test_csm.py::test_linear_stage_into_capacitor_against_hand_value``, and the table of unanchored errors in doc/methods.rst.
   * - R15
     - The domain ratio from the local delay slope at Ceff jumps where Ceff crosses a grid line (buf_8's fall-delay slope steps by 1.39 times at 18.6 fF).
     - medium
     - The driver resistance of the ratio is the secant of the table's delay over 10% either side of Ceff.
     - ``tests/test_domain.py::test_ratios_either_side_of_a_grid_line_agree`` (inv_2 and buf_8, Ceff 0.1% either side of a grid line, within 2%) and ``tests/test_ceff.py::test_ratio_is_pi_resistance_over_the_delay_secant``.

Review of the changes made while building
-----------------------------------------

Building the model departed from the plan in seven places (C1 to C7): the far-end slew keeps the driver's anchored share (added in quadrature with the wire's), the anchor is the total net capacitance, a measured load limit takes the place of max_capacitance, the fit set gains 3.5 mm of minimum met2 with 5 fF and 3 mm with 40 fF in place of 4 mm and 5 mm routes (which lie past inv_2's load axis at ss_100C_1v60), the PRIMA model of the current-driven ladder keeps its mode at rate zero beside four moments, the 16 mV limit applies to the internal node too, and the capacitances come from a 9 by 9 grid. The changed plan was given, with the requirement only, to a reviewer who had no part in it. The reviewer ran the model against ngspice references of the extracted drivers on 5 um ladders for buf_8 at both corners and inv_2 at ss_100C_1v60, at input transitions from 0.03 ns to 5 ns, on the fit routes and on routes of its own (4 mm and 5 mm of minimum met2, met3 5 mm at three times minimum width with 50 fF, loads from 0.5 fF to 200 fF). The findings and their fixes follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Slow inputs stopped the integration with no number. buf_8 at ss_n40C_1v60, falling output, failed at every input transition from 1.5 ns to 5 ns on every route tried ("a stage node left its table"), because the steps doubled while the nodes were quiet and a Newton iterate of the next, long step left the table where the solution did not.
     - high
     - A Newton iterate outside a stage table refuses the step, which is retried at a quarter of its length down to 1e-6 ns, where it becomes an error for the net. The domain is measured at 0.03, 0.2, 0.8 and 5 ns, the last point of the table's input axis.
     - ``tests/test_domain.py::test_every_input_transition_of_the_table_integrates`` (inv_2 and buf_8 at both corners, the first, a 1.5 ns and the last input transition, both edges) and the domain runs under reports/domain/ at 5 ns.
   * - F2
     - A net heavier than the table's load axis stopped the whole analysis with a lookup error before its load was judged (inv_2 at ss_100C_1v60 on 4 mm of minimum met2 with 5 fF, 316.9 fF against an axis that ends at 303.9 fF).
     - high
     - The load limit is tested before any table lookup, and a net heavier than the table goes direct by its load, with no Ceff.
     - ``tests/test_domain.py::test_net_past_the_table_goes_direct`` and ``tests/test_report.py::test_direct_net_past_the_table_has_blank_model_figures``.
   * - F3
     - The load limit followed the fit set's heaviest net (289 fF), which is 0.44 of buf_8's max_capacitance at ss_100C_1v60, so good buf_8 nets went direct (met3 5 mm at three times minimum width with 50 fF, 0.78 of max_capacitance, was within 0.68% on the model), and one whose ratio was also past the limit was reported by its load alone.
     - medium
     - The fit set gains two heavy routes for buf_8 alone (met3 1 mm at three times minimum width with 570 fF, and minimum met2 1 mm with 400 fF), which reach its max_capacitance. A driver's load axis reaches the heaviest route that it analyses, so the other drivers' grids do not move. Both reasons are reported where both apply.
     - ``tests/test_benches.py::test_domain_load_just_past`` (both reasons), the domain runs of buf_8 under reports/domain/, and ``tests/test_routes.py``.
   * - F4
     - Holding the internal net at its static level put it at a rail at every point of the capacitance grid, so buf_8's output stage was never seen mid-switch. Most of the model's own error (up to +16.6% in falling driver slew at ss_n40C_1v60 on fit_m4_50_min) came from that grid. The anchored figures were not affected.
     - medium
     - Where an internal net drives the output, the grid spans the internal net and the output (9 by 9), once with the input at each rail. Against ngspice runs of the fit routes at 0.03, 0.2 and 0.8 ns made for this comparison, buf_8's largest unanchored driver slew error fell from 16.6% to 8.9% at ss_n40C_1v60 and from 14.5% to 11.9% at ss_100C_1v60. Over every fit case of ``make domain`` (2026-12-20), 5 ns inputs included, it is 15.0% and 15.2%.
     - ``tests/test_stages.py::test_capacitance_grid_spans_the_switching_nodes`` and the unanchored error table of doc/methods.rst. The model still uses constant capacitances, so its own slew error stays larger than its delay error.

The reviewer raised two concerns that no case showed. The fit set's bracketing of the bench routes is unchecked for clkbuf_4, nand3_1, mux2i_2 and ebufn_2, which have no timing tables yet, and must be measured when they are characterised (``plan:drivers:*``). buf_8's driver slew error on res_m2_3000_min grows with input transition (+1.35%, +3.32% and +3.91% at 1.5, 3 and 5 ns), close to the 4% margin, so the domain is now measured at 5 ns.

The reviewer found no fault in the quadrature rule of C1 (the model's far-end slew was never below its driver slew over 1673 cases, and the rule was within 1.39% of ngspice on every case run, against up to 20.9% unscaled and 2.02% scaled in full), in the anchor at the total capacitance (driver slew within 1.56% against up to 4.94% with the anchor at Ceff), in the five-mode PRIMA model (within 0.01% of the full ladder's 151 to 176 modes inside the same integration), in the trapezoidal internal node (no ringing above 1 mV), or in the 16 mV step limit (a 1 mV limit moved no anchored figure by more than 0.02%).

Review of the repairs to nets, analysis and route files
--------------------------------------------------------

The repairs changed the design in six places: the nets written for OpenSTA (one instance of each analysed driver per route, the far end at an output port, the far-end load kept in the SPEF), one direct deck per net with its own window, the analysis spread over workers with progress lines, input transitions set by the route file or the command line, characterisation reading the same route file as the analysis, and route errors that name the line of the offending key. The requirement and the changed plan were given to a reviewer who had no part in them, after the changes were coded and before they were committed. The reviewer ran OpenSTA and the package on cases of its own. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Route names could meet the names written for another route. Routes ``a`` and ``far_a`` gave one name to route a's output port and route far_a's net, and route ``d_a`` gave one name to an instance and a net, so OpenSTA refused the design (147 "pin not found" warnings) although ``ixlo nets`` reported success.
     - high
     - Ports and instances are set apart by suffixes (``_in``, ``_far``, ``_drv``), which no driver's name ends in, and every written name is checked against all the others.
     - ``tests/test_sta_nets.py::test_route_names_that_look_like_ports_or_instances_read_cleanly`` (routes a, far_a, in_a, d_a, a_far, a_in and a_drv through OpenSTA) and ``test_clashing_names_are_refused``.
   * - N2
     - A three-state driver's output pin has a Liberty capacitance, which OpenSTA adds to the net. With ebufn_2 and the kit's Liberty, every default route missed the 0.1% match, by 0.90% (fit_m3_3000_w3) to 18.9% (fit_m4_50_min).
     - medium
     - Settled with ebufn_2 in Ixlo's Liberty. The SPEF's wire capacitance, which OpenSTA reports apart from the pins, is checked against the ladder (0.1%), and the pin capacitance against the Liberty's capacitance of the driver's output pin (Z's 4.9 fF and 5.5 fF, none for the other five drivers). OpenSTA therefore times ebufn_2 into the route plus its own Z capacitance, which Ixlo's tables already hold inside the extracted netlist; doc/methods.rst states this pessimism.
     - ``tests/test_sta_nets.py::test_opensta_wire_matches_ladder_at_both_corners`` (every default route, all six drivers, both corners) and ``test_output_pin_capacitance_reads_the_three_state_pin``.
   * - N3
     - A driver or corner given twice made two workers write the same direct run folder at once and doubled every row.
     - medium
     - The command refuses a repeated ``--cells`` or ``--corners`` entry, and the analysis refuses a repeated driver and corner pair.
     - ``tests/test_cli.py::test_repeated_cell_or_corner_is_refused`` and ``tests/test_analysis.py::test_a_repeated_driver_or_corner_is_refused``.
   * - N4
     - Under ``run``, which characterises again, raising the load of inv_2's heaviest route at ss_100C_1v60 (fit_m3_3000_w3 from 10 fF to 25 fF) moves the top of its load axis past 3.5 times max_capacitance, so every interior load point and every model row of inv_2 at that corner moves.
     - low
     - Not changed. The load axis must reach the heaviest route that a driver analyses, and snapping its top to a coarse grid would change every committed table. The guide states the rule. ``analyze`` alone keeps the tables as they are, and its direct nets keep their results.
     - doc/guide.rst (Running Ixlo).
   * - N5
     - An input transition past the characterised input axis (``run --input-transitions 6``) was refused only inside the analysis, after extraction and characterisation had run.
     - medium
     - The command refuses a transition outside 0.005 ns to 5 ns before any step runs. The analysis checks it again against each driver's own table.
     - ``tests/test_cli.py::test_transition_past_the_characterised_axis_stops_run_before_extraction`` and ``tests/test_domain.py::test_input_transition_past_the_table_is_refused``.
   * - N6
     - The count of direct runs under way came from the pool's futures, which mark queued calls as running, so two workers could report four runs under way.
     - low
     - The workers count themselves in a shared counter.
     - ``tests/test_analysis.py::test_direct_runs_under_way_never_exceed_the_workers``.
   * - N7
     - A quoted key (``"drivers" = ["nokit"]``) and a duplicate route name were reported on the table's header line, not on the key's own line.
     - low
     - Quoted keys are found, and a duplicate name is reported on the line of its ``name`` key, with the line of the first one.
     - ``tests/test_routes.py::test_quoted_key_error_names_its_line`` and ``test_duplicate_name_in_one_file_is_refused``.

The reviewer found no fault in the direct run's cache key (the window is in the deck text, and the model header and kit files are hashed through the includes), in the window rule (a 15 ns window against 16 ns gave identical measures on asym_m2_2000_min, and a window cut to 4 ns raised the unsettled-node error as it should), or in the wire delay that OpenSTA computes to the output port (0.395 ns on fit_m2_3000_min against the ladder's Elmore delay of 0.414 ns).

Review of the four further drivers
----------------------------------

Characterising clkbuf_4, nand3_1, mux2i_2 and ebufn_2 changed the plan in four places. signoff's arcs check of the first build failed 12 of 265 items: mux2i_2's data arcs were characterised in one side state where the slower one is the other (up to 23% fast), and ebufn_2's enable tables, preset by ``.ic``, were 6% to 8% slow in delay against signoff's stimulus. The changed plan (each side state of an arc without ``when`` characterised and the slower one taken per entry, the enable run preceded by a disable and a pull, the disable and Z capacitance runs of the architecture, and the tristate bench) was given with the requirement to a reviewer who had no part in it, after it was coded and before it was committed. The reviewer ran the extracted ebufn_2 and mux2i_2 in ngspice, including signoff's own decks. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The enable delay depends on how long the output was disabled, because a node of the PMOS stack keeps discharging into Z. With the pull held 0.5 ns the rise delay of TE_B to Z at ss_100C_1v60, 5 ns and 0.5 fF was 620.6 ps, against 659.5 ps after 1.5 ns and 692.6 ps after 5 ns. On a deck that follows signoff's timeline the table was 5.3% fast in delay and 7.5% slow in transition there.
     - high
     - The pull is held at least 1.5 ns, which the reviewer found within about 1% of signoff's timeline at that point. The table still describes one history of the bus, and methods.rst says so.
     - signoff's arcs check (297 of 297 items after the change, ``signoff run signoff/ixlo.toml --only liberty,logic,arcs,reference``, 2026-12-20).
   * - D2
     - ebufn_2 is weaker than the 10 kOhm pull of the disable run, so Z driven high holds 0.41 V and 0.57 V before the disable edge, below the output threshold, and cell_fall of the disable group is negative at slow ramps.
     - medium
     - First left, because the pull was the design's. The disable pull is now the strongest that the driver holds within 10% of the swing at every corner, found from its own operating points (100 kOhm; doc/methods.rst, Characterisation).
     - ``tests/test_tristate.py::test_disable_starts_from_a_logic_level`` (Z held at 1.473 V and 1.480 V high, 0.038 V and 0.050 V low) and ``tests/test_pull.py``.
   * - D3
     - The Z capacitance integrated the charge over a 0.5 ns ramp only, and missed the charge of inner nodes behind the cell's own resistance: 5.12 fF against a quasi-static 5.63 fF at ss_100C_1v60, 9% of the tristate bench's 10%.
     - medium
     - The charge is taken over the ramp and a 5 ns hold after it. The bench then agrees within 0.53% and 1.95%.
     - ``ixlo/bench/tristate.py`` (``z_capacitance_pct``).
   * - D4
     - The merged data arcs of mux2i_2 took their rise from A1 high and their fall from A1 low, up to 39% away from the state that the stage tables, the direct runs and the timed path run, so an anchored model of that state and the path bench saw a built-in error.
     - high
     - Each data arc is written once per side state with ``when``, as the S arcs are, so every table belongs to one state of the circuit.
     - ``tests/test_select_arcs.py`` (OpenSTA takes the slower ``when``), ``tests/test_characterize.py::test_side_states_of_arcs_without_when`` and the paths_logic bench.
   * - D5
     - Enable tables made after a 1.5 ns disable miss 2 us and settled runs by up to 16%.
     - high
     - No table holds every history, so enable timing is withheld and listed. TE_B power stays.
     - tristate bench enable rows, ``tests/test_liberty.py``.

The reviewer found the choice of the slower state uniform over every grid point of both data arcs, both edges and both corners, so the merged tables had no kink, and found the 1% preset check of the enable run met with 10.2 mV of its 16 mV.

Review of the drawn routes
--------------------------

The drawn routes changed the plan in one place. Magic's netlist lumps nearly all of a route's capacitance on the driver pin node, so ngspice on that netlist unsplit, which the requirement named as the delay bench's reference, disagreed with Ixlo by up to 13.2% in driver delay. The changed plan (a reference written separately from the split, from Magic's resistors in sections of at most 5 um with the net's capacitance spread by the tech-file shares, scaled by ngspice) was given with the requirement to a reviewer who had no part in it, before the reference was built. The reviewer ran the extracted drivers in ngspice on the reference and on deliberately faulty splits of the drawn routes. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The split and the 5 um reference agreed to under 0.1 ps on every drawn route, so the delay bench at its 5% bound would judge Ixlo's model again, not the split. Dropping the temperature scaling moved the worst figure by only 0.41% to 6.63%, so it was missed in 9 of 11 driver, corner and route cases, and a dropped cut (0.25% to 1.28%) was never caught.
     - high
     - The split is judged by exact tests rather than by the bench: the resistance at every run boundary and the Elmore delay to the far end against the reference writer's at both corners, and the reference's end-to-end resistance in an ngspice operating point against the hand value. The delay bench keeps the drawn set for the model's error on drawn geometry, and doc/methods.rst says what each part judges.
     - ``tests/test_split.py::test_split_and_reference_agree_exactly`` and ``test_magic_reference_resistance_scaled_by_ngspice``, and the deliberate faults ``split_unscaled``, ``split_reversed`` and ``split_cut_dropped`` under tests/faults/, each of which fails the first test in a patched copy (``tests/test_split_faults.py``).
   * - R2
     - The plan changes the requirement, which named Magic's netlist unsplit as the reference. Magic's wire capacitance per um equals the tech-file estimate, so the 115.4 fF that extresist leaves on node near is an extraction artefact. Lumped against spread capacitance differed by up to 15.6% in driver delay (inv_2) and 21.8% in far-end slew (buf_8) on drawn_m2_m4_1500_min.
     - medium
     - The change stands, with the measured disagreement of the unsplit netlist stated in doc/methods.rst.
     - doc/methods.rst, Reference of a drawn route.
   * - R3
     - The reader grounded every node hanging from near, inv_2's own output net and its couplings to inv_2's rails and input among them, so inv_2 got its output capacitance twice and the other five drivers got inv_2's. On all eight routes the capacitance that is not wire came to 1.0 fF to 1.4 fF, and removing it moved inv_2's slew on drawn_m2_500_min by 3.7% at ss_n40C_1v60.
     - medium
     - The capacitance that inv_2's own extraction gives its output net (1.16 fF) is taken off node near. The receiver's input net (about 0.3 fF) stays with the route, beside the far-end load.
     - ``tests/test_drawn.py::test_reader_takes_off_the_drivers_own_output_capacitance`` and ``test_driver_output_capacitance_of_inv_2``.
   * - R4
     - 0.78 fF to 0.90 fF of coupling was counted twice: extresist spreads the net's coupling over its resistor nodes as capacitors to the substrate, and ext2spice also keeps the original coupling cards. The reader's 117.003 fF on drawn_m2_m4_1500_min was 0.800 fF above the .ext file's 116.203 fF.
     - low
     - The reader leaves out the substrate capacitors of every route node but near, and the net's capacitance then equals the .ext file's to within 5 aF on every drawn route.
     - ``tests/test_drawn.py::test_reader_keeps_magic_net_capacitance_once`` (the committed case against its .ext total).
   * - R5
     - The separate reference writer took the cut coefficients from the split's module, so a wrong coefficient there would not show.
     - low
     - The cut coefficients are read by the kit module (``ixlo.kit.models.cut_tc``) for both, as the metal coefficients are, and a test pins them to the kit's values.
     - ``tests/test_split.py::test_kit_coefficients_are_the_written_ones``.
   * - R6
     - The 5 um reference costs more than the unsplit netlist: one buf_8 batch at ss_100C_1v60 over the eight drawn routes took 113.9 s against 93.8 s, about 4 min of CI over six drivers and two corners.
     - low
     - The drawn reference keeps the split's section length (at most 20 um, at least 10 to a run), which R1 found within 0.1 ps of 5 um sections, and the drawn set was cut to seven routes. The delay benches run one reference batch for each input transition (rows T1 to T10).
     - The stage times of ``.ci/run`` on a clean clone of 2e0c544: 54 min in all, characterisation 14.2 min, the spec check 25.8 min, mux2i_2's delay bench 21.4 min and 25.8 min.

The reviewer found that ngspice 45 scales a resistor's ``r=`` exactly with ``tc1``, ``tc2`` and ``tnom`` in its ``.model`` (121.77 Ohm at 100 C and 77.52 Ohm at -40 C from 100 Ohm), that replacing the tech-file share of the capacitance by a share by length moves results by at most 0.15% on this set, and that a via pad adds about 0.06 fF to 0.08 fF. The reviewer did not check Ixlo's own analysis on the faulty ladders, nand3_1, mux2i_2 or ebufn_2.

Review of the reference batches per input transition
----------------------------------------------------

With the drawn routes in every delay bench, the reference batch of mux2i_2 alone would take longer than CI's budget, and the CI run of commit 5f0e72e already took 66 min against 60. The changed plan (the delay bench runs one reference batch for each input transition, side by side, each with the window of its own nets, where the architecture holds all runs of one driver and corner in one batch) was given with the requirement to a reviewer who had no part in it, before it was built. The reviewer read the code and worked the cases by calculation, without running ngspice. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The plan was sized on the batch without the drawn routes, which make mux2i_2's batch about 40% costlier per step with 5 um references (88 drivers and 14,296 resistors against 72 and 9,076). A model of the pool gave a spec stage of 36 to 41 min with the split and 51 min without it.
     - high
     - The drawn references keep the split's 20 um sections (row R6), the drawn set has seven routes, and the split is kept.
     - The stage times of ``.ci/run`` on a clean clone of 2e0c544: 54 min in all, characterisation 14.2 min, the spec check 25.8 min, mux2i_2's delay bench 21.4 min and 25.8 min.
   * - T2
     - A batch of the 0.4 ns transition alone would get a 10 ps maximum step, because the step follows the batch's fastest transition, as in the domain bench's batches. The probe of 20 ps moved delays by about 0.14 ps per ps of step.
     - high
     - Every batch of a delay bench takes the step of the bench's fastest transition (5 ps).
     - ``tests/test_benches.py::test_reference_batches_keep_each_transition_apart``.
   * - T3
     - The references change even at 5 ps, because each batch loses the other transition's breakpoints and time steps, and the figures in the docs come from single batches.
     - medium
     - The figures of the delay benches in doc/methods.rst are taken again from the CI run of the commit that makes the change.
     - doc/methods.rst, Accuracy benches.
   * - T4
     - signoff gives each bench one core, so up to 16 ngspice runs share 8 cores, and the split gains wall time only once the other work has drained.
     - medium
     - Accepted, because the long batches are the last to finish. The rows of the two weakest drivers come first, so their batches start first.
     - The stage times of ``.ci/run`` on a clean clone of 2e0c544: 54 min in all, characterisation 14.2 min, the spec check 25.8 min, mux2i_2's delay bench 21.4 min and 25.8 min.
   * - T5
     - The CI run of 5f0e72e did not start the long benches first, because signoff runs benches in the order of the rows that use them.
     - medium
     - The rows of mux2i_2 and ebufn_2 come first in signoff/ixlo.toml (commit 4d5b176).
     - signoff/ixlo.toml.
   * - T6
     - Two batches with one title would share a run folder, with wrong results and a spoiled cache.
     - medium
     - The batches are named reference0 and reference1.
     - ``tests/test_benches.py::test_reference_batches_keep_each_transition_apart``.
   * - T7
     - The two transitions could be swapped when the results are put back together, and the bench's test returned the same values for both.
     - low
     - Each batch's results are filed under its own transition's place, and the test's values differ by transition.
     - ``tests/test_benches.py::test_reference_batches_keep_each_transition_apart``.
   * - T8
     - Each transition's own window saves almost nothing, because both batches hold the same nets.
     - low
     - Accepted; the gain is the side-by-side run.
     - None needed.
   * - T9
     - The new rule contradicts other parts: direct runs of nets outside the domain, the separate playback command and ``make bench`` still run both transitions in one batch.
     - low
     - The rule is stated for the delay benches only, in doc/methods.rst.
     - doc/methods.rst, Accuracy benches.
   * - T10
     - A batch that fails does not stop the other, which keeps its slot until it ends.
     - low
     - Accepted. The bench fails once both have ended.
     - ``tests/test_benches.py::test_a_failed_reference_batch_fails_the_bench``.
   * - W1
     - Beyond the plan, three more ``[[fault]]`` entries would have given each of seven faults one core, so the three faults that rerun buf_8's benches would run its two corners one after the other, about 16 min in place of 8.
     - high
     - The splitter's faults are applied by a unit test to a copy of the tree, so signoff keeps four faults with two cores each.
     - ``tests/test_split_faults.py``.

The reviewer found no fault in memory (at most about 16 ngspice runs of 0.4 GB against 23 GB), in the settling check, in the faults that rest on one batch (none do), or in the time-outs.

Review of the room in CI, the arcs on a route and the domain reach
------------------------------------------------------------------

Four changes were given with the requirement to a reviewer who had no part in them, before they were built: three-axis output-stage tables on an 80 mV grid with more operating-point checks, every arc of a driver on a route (with ebufn_2's enable starting from the driver-off state), longer fit routes with the load axes that they set, and reference sections and steps from a convergence run. The reviewer ran the model on tables thinned to 80 mV, direct runs of the new arcs, probes of the domain on the new routes and the convergence script. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Longer fit routes cannot give buf_8 a domain 25% past its bench routes, because one limit for all input transitions is set by its 5 ns cases alone: fit_m2_3000_min_l40 at 5 ns, ratio 1.6136, driver slew 5.04% at ss_100C_1v60, and the new 4.5 mm route 4.60% at ratio 1.4588 at ss_n40C_1v60, which would lower the cold limit from 1.5835 to 1.3897, below the bench's 1.4463. The same routes hold within 0.93% at 0.03, 0.2 and 0.8 ns up to ratio 3.23.
     - high
     - The domain is measured for each fit input transition, and a case is judged by the limits of its own transition (rows H4 and H5 below).
     - The domain reports under reports/domain/, which print each transition's limits and the reach at the bench's transitions, and ``tests/test_benches.py::test_limits_of_each_input_transition``.
   * - G2
     - A load axis that ends at the heaviest route's total crashes on that route, because the analysis sums the ladder's sections in another order: 0.39485000000000053 pF against an axis end of 0.39485 pF raised OutsideTable on the 5 mm fit route.
     - medium
     - A load axis set by a route ends at the first number of the Liberty's ten digits that lies at least 1e-9 past the route's total.
     - ``tests/test_characterize.py::test_load_axis_end_covers_the_heaviest_route_in_the_liberty_digits`` and the domain runs, which analyse the heaviest fit route of every driver.
   * - G3
     - The 0.1 ps rule forces a finer step: halving the 5 ps step moved driver delays by 0.22 ps to 0.28 ps, so the step must be 2.5 ps, which doubles a batch's time, and coarser sections do not pay it back for buf_8 (157.8 s at 20 um and 2.5 ps against 118.9 s at 5 um and 5 ps).
     - medium
     - 2.5 ps and 50 um sections from the convergence run, windows of 3.5 times the slowest far end in place of 6, and batches cut by window (rows H1 to H3).
     - The stage times of the clean-clone ``.ci/run`` of afc83e2 in doc/methods.rst, Method domain: 18.2 min in all, the spec check 632 s.
   * - G4
     - A check in the last interval of every axis cannot be judged on ebufn_2 TE_B to Z when A: over the last TE_B interval the pull-up is off and the pull-down is held off, so the current is at most 2.2e-4 mA, below the 0.01 mA floor, and characterisation would stop.
     - medium
     - Each three-axis table is checked in the end interval of each axis on the side of its first check point, where the stage conducts.
     - ``tests/test_stages.py::test_op_checks_of_characterised_driver``, which finds three off-grid and three end-interval checks on every three-axis table, each within 1%.

The reviewer found no fault in the 80 mV tables (at the 59,660 skipped points between 0 and VDD the worst error was 0.0014 mA, and anchored results on the resistive set moved by at most 0.017%), in the enable arc started from the driver-off state against direct runs preset with ``.ic`` (worst 1.30% on the resistive set at both corners), or in mux2i_2's S arcs (worst 0.60%). The reviewer did not run a CI run, check leakage drift on a preset net, or check how OpenSTA times the non_unate S arcs.

The domain run of ebufn_2 then took the enable arcs over the light fit routes, which the review had not, and the ``.ic`` preset missed by 4.1% to 5.1% of driver delay there at inputs of 0.8 ns and 5 ns. ``.ic`` leaves the cell's inner nodes as an unlimited disable would, while the Liberty's enable table, to which the model is anchored, was characterised after a disable and a 1.5 ns pull. The reference of an enable case therefore follows the characteriser's sequence, with the pull lengthened by the wire's Elmore delay (doc/methods.rst, Accuracy benches), which brought the same case on fit_m2_50_min to 1.79%. ``tests/test_route_arcs.py::test_enable_stimulus_turns_off_pulls_and_enables`` and ``test_enable_pull_time_against_hand_values`` cover the stimulus.

Review of the domain per input transition and the batches by window
--------------------------------------------------------------------

Two further changes were given with the requirement to a second reviewer, before they were built: limits of the domain for each fit input transition, and reference batches formed by each load's own window. The reviewer recomputed the limits from the domain reports and timed short decks at both steps. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Batches by window alone do not meet the CI limit. Most loads of mux2i_2 have long windows (at 0.06 ns, 20 of 55 loads in the 128 ns class at ss_n40C_1v60), so the slowest batch costs 0.71 to 0.89 times today's, and the 2.5 ps step doubles a transient's time. mux2i_2's slowest batch alone would take about 30 to 46 min.
     - high
     - Windows are 3.5 times the slowest far end of their own loads, not 6. A probe of the model over the fit, unseen, resistive and drawn sets found every far end at 99% of its swing within 1.96 times its delay plus slew after the input ramp, and the settling check of every run stays as the guard.
     - ``tests/test_benches.py::test_window_has_a_floor_and_grows`` and the clean-clone ``.ci/run`` of afc83e2 (mux2i_2's delay bench 10.5 min and 9.2 min, every settling check met).
   * - H2
     - Windows rounded up to powers of two make the slowest loads run longer than today (mux2i_2 at ss_n40C_1v60, 85 ns to 128 ns).
     - medium
     - The loads of one input transition are sorted by window and cut into at most three batches where the costliest batch (loads times window) comes out cheapest, each with the longest window of its own loads.
     - ``tests/test_benches.py::test_loads_are_batched_by_their_own_window`` (in both orders of the tags).
   * - H3
     - Up to ten batches for each of twelve bench runs would start at once on eight cores.
     - medium
     - A bench runs at most four ngspice processes at a time, the costliest batches first.
     - ``ixlo/bench/common.py`` (``BATCH_PROCESSES``) and the clean-clone ``.ci/run`` of afc83e2.
   * - H4
     - The bracketing rule was not defined at its ends. A case at a fit transition has two bracketing pairs, and the 0.03 ns limits would cover 0.005 ns to 0.03 ns, where no fit case lies.
     - low
     - A case at a fit transition takes that transition's limits. A case below the fastest fit transition, or past the slowest, has none and its net goes direct (reason ``input_transition``).
     - ``tests/test_benches.py::test_limits_of_each_input_transition`` and ``test_input_transition_below_the_fit_set_goes_direct``.
   * - H5
     - The domain was measured on each driver's first arc and applied to the further arcs of the bench. mux2i_2's S to Y when !A0&A1 has the highest bench ratio (0.2345 at ss_n40C_1v60, above A0 to Y's 0.2269).
     - low
     - The domain run takes the fit set through every arc that the delay bench runs, and each transition's limit holds over all of them.
     - The domain reports of mux2i_2 and ebufn_2 under reports/domain/.

The reviewer also noted that a net heavier than the table has no model figure to size its window from. No bench net is, and a load without one now fails the bench by name (``tests/test_benches.py::test_load_without_a_model_time_fails_the_bench``). The reviewer found no fault in buf_8's limits per transition computed from the earlier reports (every limit at 0.03, 0.2 and 0.8 ns a lower bound) or in the windows' settling margin in the decks it ran.

Review of the main job on six drivers, failed tables and the bench package
--------------------------------------------------------------------------

Five changes were given with the requirement to a reviewer who had no part in them: ``ixlo run`` on all six drivers with the timing tables of drivers outside the CI sample read from the committed Liberty, progress lines, a stop on a table whose refinement did not converge, a characterisation file that cannot be read moved aside, and one package for the benches with one port mapping, one Liberty reader and one Corner object. The first four were drafted in the work tree, and none was committed. The reviewer read the code, ran the table lookups in Python and tried the import of a copied package, without running ngspice. The findings and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A table characterised against routes lighter than the domain's load limit allows crashed the analysis. mux2i_2 characterised afresh against routes under 0.09 pF ends its load axis at 0.105 pF at ss_100C_1v60, while its limit allows 0.395 pF, so fit_m2_3000_min (0.244 pF) stayed on the model and its lookup failed.
     - high
     - Every net heavier than its table's last load goes direct (reason ``max_capacitance``), whatever the limit says.
     - ``tests/test_domain.py::test_net_past_a_table_lighter_than_the_limit_goes_direct`` (it fails on the old rule). The heavy route of the finding below was run after the fix: inv_2 with 5 pF went direct on the committed table.
   * - I2
     - The benches chose their tables by whether the file holds timing tables, so a developer's earlier run with fresh tables of clkbuf_4 would be signed off in place of the committed Liberty, with no note.
     - medium
     - A driver outside the CI sample takes the committed tables unless fresh ones are asked for (``--characterize``), whatever its file holds. Every bench prints where its timing tables came from.
     - ``tests/test_table.py::test_driver_outside_the_sample_takes_the_committed_tables_by_default``
   * - I3
     - The rebuild message sent a user in a circle: ``ixlo characterize --cells mux2i_2`` builds no timing tables for a driver outside the sample.
     - medium
     - ``--characterize`` is taken by every step. The messages name it, ``ixlo characterize`` says which drivers get stage tables only, and asking for fresh tables of a file that holds none is an error naming the command.
     - ``tests/test_table.py::test_fresh_tables_asked_of_a_stage_only_file_are_refused`` and ``test_reading_a_truncated_file_says_how_to_rebuild_it``
   * - I4
     - The first remedy for a table that did not converge, a lighter route file given to ``run``, would silently drop the design's heavy nets from the report.
     - medium
     - The message first advises leaving the driver out of ``--characterize``, else characterising against lighter routes and then analysing the design's routes, where the heavy ones go direct (row I1).
     - ``tests/test_cli.py::test_table_that_did_not_converge_stops_analyze``
   * - I5
     - The group reader kept only the last of a repeated complex attribute (the kit header has 8 ``voltage_map`` lines), read all of the 12.8 MB kit Liberty, and was not cached, while ``liberty_header`` is called for every bench, model job and direct run.
     - medium
     - The one reader keeps every occurrence of a complex attribute, refuses a header key repeated with another value, can stop at the first cell, and the header is read once for each corner.
     - ``tests/test_kit.py`` (both corners' headers equal those read before the change, the cache, four garbled headers) and ``tests/test_liberty_reader.py``
   * - I6
     - "One port mapping" missed two of the six places (characterisation and the stage decks), whose supply nodes differ, and a changed deck text would miss the whole ngspice cache.
     - low
     - One function writes every X card, with each caller's own supply nodes.
     - ``tests/test_instance_cards.py`` (37 cards equal to those of the code before the change)
   * - I7
     - A run that characterised no driver afresh left an earlier run's build/lib Liberty looking like its own.
     - low
     - Such a run removes build/lib/ixlo_CORNER.lib and says so.
     - ``ixlo/cli.py`` (``run``); not covered by a test
   * - I8
     - Moving ``route_ladder`` above drawn.py would leave a function-level import circle through ``drawn.comparison_rows``.
     - low
     - ``route_ladder`` and the drawn-route comparison moved to ixlo/nets/analysed.py, which imports drawn, ladder and split, none of which imports another but split of ladder.
     - ``tests/test_analysed.py`` (imports in a fresh interpreter)
   * - I9
     - The stop message named ebufn_2's enable and disable arcs alike (TE_B->Z), and told a driver withheld from the committed Liberty to fall back on it.
     - low
     - The arc carries its timing type, and a withheld driver gets its own advice.
     - ``tests/test_table.py::test_unconverged_driver_missing_from_the_committed_liberty_gets_its_own_advice``
   * - I10
     - Removing benches/ touched more files than the plan listed (the playback command, Makefile targets, a test that loads the domain script by path, commands in the documents, the generator line of limits.toml).
     - low
     - All were moved to ``python3 -m ixlo.bench.NAME``. Commands quoted as the record of a dated run keep the form that was run then.
     - The clean-clone ``.ci/run`` (signoff runs every bench command and applies every fault patch)
   * - I11
     - ``ixlo run`` built the stage tables and then the timing tables, where ``make sample`` runs them side by side.
     - low
     - ``run`` starts the stage tables in a process of their own beside the timing tables.
     - The clean-clone ``make run`` of 5e0ba39 (4.3 min)

The reviewer found that ``python3 -m`` run from a copy's root imports the copy's package before an editable install, that every fault patch touches a file that stays in place, that an unreadable file met by both the stage and the timing job keeps both parts, and that the committed tables' last load equals the domain's load limit for every driver and corner.

Review of the return-path screen
--------------------------------

The design review of the whole design found two faults in the return path (R16 and R17 below), which the design took before anything was built. Building the slice network and the direct runs then showed that the far end, read against the tap's ground, crosses its threshold sooner with resistive straps than with ideal rails on every slice (-0.9% to -6.1% on four buf_8 signals at 1 mm and 2 mm), because the return current lifts the far-end strap nodes in the direction of the edge. The changed plan reads the far end against the midpoint of the two far-end strap nodes, the receiver's own rails, in the screen and in the direct runs alike. It was given with the requirement to a reviewer who had no part in it, after the screen and the bench were drafted in the work tree and before they were committed. The reviewer simulated the unreduced slice network in scipy with linear drivers and ran a hand deck in ngspice, and the findings are J1 to J5.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The screen deck of one pi per signal with one resistor per strap cannot hold the push within 1 point. Four minimum met3 signals driven by buf_8 over 1 mm between straps at ratio 1.02 missed the direct push by 3.1 points cold and 8.9 points at 2 mm.
     - high
     - The screen reduces the whole slice (coupled signal ladders at the builder's segmentation, each strap its own ladder) by PRIMA with one port for each driver, driven by the current-source models, and reads each signal's far-end node.
     - The return bench's push agreement row at both corners, and the ``rail_zero`` fault on that bench; ``tests/test_multiport.py`` (the reduction against the full network's moments at each port, the integrator on two ports against a hand value) and ``tests/test_return_screen.py::test_screen_push_against_its_own_network_in_ngspice`` (within 0.2 point of the screen's network run in ngspice with the extracted buf_8).
   * - R17
     - The 2X rule sums both straps, but a slice deck with the taps at the far end returns each edge through one strap, so the 1.02 and 0.98 slices pushed alike and the drivers drew their supply through the straps.
     - medium
     - The drivers sit at the tap with an ideal supply, and each signal's ground capacitance and far-end load are split equally between the two strap nodes beside them, so both straps carry every edge back to the tap.
     - ``tests/test_slice_network.py`` (equal return charge in the two straps of a symmetric slice for a rising and a falling edge, unequal on the unequal slice) and the return bench's rows on the 1.02 and 0.98 slices.
   * - J1
     - On m3_buf8_1mm_unequal the verdict depends on the rail the receiver is read against, and no receiver threshold is specified. The reviewer's linear model gave 5.39% against VPWR, 3.69% at the midpoint and 1.92% against VGND at ss_100C_1v60, across the 4% margin. The built screen gives 5.10%, 3.25% and 1.36% there.
     - high
     - The agreement with the direct run stays on the midpoint, which both read alike. The verdict takes the larger of the readings against VPWR and against VGND.
     - ``tests/test_return_screen.py::test_rail_readings_bracket_the_midpoint`` and the worst-push lines of the return bench.
   * - J2
     - The 1.02 and 0.98 slices say little about the rule: in the reviewer's linear model their pushes differed by 0.1 to 0.4 points (3.39% and 3.53% at 1 mm), while 2 mm pushed about 2.7 times as much as 1 mm.
     - medium
     - The bench counts every signal and edge of a 0.98 slice whose push, in the screen or the direct run, is not larger than on its 1.02 twin (row ``return_two_x_order_reversed``, at most 0). The guide states that the rule and the margin are separate checks.
     - The return bench at both corners.
   * - J3
     - The two-layer slice rates 2.98 and 2.86 because its weakest signal is a met2 wire, yet its met3 signals push more than those of m3_buf8_1mm_r102, whose straps are the same (a ratio of about 0.5 against a met3 signal).
     - medium
     - The bench prints the ratio against each layer's weakest signal beside the rule's. The rule keeps the requirement's wording (the smallest signal conductance of the slice), and the question stands in the closing note of the change.
     - The 2X lines of the return bench.
   * - J4
     - A strap resistance written as zero makes the network refuse the resistor, so a fault of that kind would fail the bench by an error, not by a value.
     - medium
     - The ``rail_zero`` patch ties every strap node to the supply, which is a strap of no resistance, so the screen's push falls to zero and the row fails on its value.
     - ``tests/test_return_screen.py::test_straps_without_resistance_push_nothing`` and the ``rail_zero`` fault.
   * - J5
     - The plan's reading added VDD / 2 and the VPWR rail, which holds only for absolute voltages, while the screen's strap nodes are deviations from their rails.
     - low
     - The screen reads the far end less the midpoint of the strap nodes' bounces, and the direct probe the absolute form. Both rest at the driver's level.
     - ``tests/test_return_screen.py::test_screen_push_against_its_own_network_in_ngspice`` and the return bench.

The reviewer found that the midpoint reading gives a positive push on every slice, signal and driver strength tried (+1.3% to +18% in the linear model), that the behavioural probe of the direct runs draws no current (the far-end delay and the supply charge were the same with and without it), that the anchor's shift cancels in the push's numerator and moves it by under 0.1 point through its denominator, and that the 2 mm slices' direct pushes at both corners are well above 1 point, so the ``rail_zero`` fault fails the row. The reviewer did not run the current-source model against transistor-level runs.

Inductance screen
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 24 22

   * - Row
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The screen took L from the coupling to the straps alone and used the whole C in the inequality, so sqrt(LC) was 11.0 ps/mm where the relation gives 6.58 ps/mm, inner slice signals had no L, and tr was the far-end transition, where the power grid noise paper uses the line's input. With the six drivers no route can be flagged, because the inequality reduces to the driver's transition slope (buf_8, 861 to 3233 Ohm) against twice the line impedance (38 to 74 Ohm).
     - medium
     - L = er / (c0^2 C), with C the capacitance to every quiet conductor and the same C in the inequality, and tr the driver-pin transition. ``ixlo inductance`` states for every route, driver and corner whether it is flagged and by what margin it misses.
     - ``tests/test_inductance.py``: ``test_bounds_just_inside_and_just_outside`` (1e-9 either side of each bound, two lines whose bounds swap order, in both orders), ``test_minimum_met3_in_si_units`` (6.58 ps/mm), ``test_slice_signals_couple_to_straps_alone``, ``test_transition_is_read_at_the_driver_pin`` and ``test_far_end_transition_against_the_driver_pin``. On minimum met4 the upper bound is 1.45 mm at ss_n40C_1v60 and 0.89 mm at ss_100C_1v60, so the 5 mm case lies past it at any transition, and the test shows the swap deciding the lower bound at 5 mm and the verdict at half the upper bound. The RLC run of the review's fix is not part of these tests.
