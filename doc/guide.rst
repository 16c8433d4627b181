User guide
==========

Ixlo reduces each route to a pi model, finds the effective capacitance (Ceff) that the driver sees on the driver's own Liberty tables, and reports the driver and far-end delay and slew at ss_n40C_1v60 and ss_100C_1v60. The waveforms come from a current-source model of the driver that drives a reduced model of the whole route, tied to the driver's own table at the net's total capacitance. Every table it uses comes from its own ngspice runs on Magic extractions of the kit's cells.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Kit Liberty read for the header
   * - ss_n40C_1v60
     - ss
     - 1.60 V
     - -40 C
     - sky130_fd_sc_hd__ss_n40C_1v60.lib
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
     - sky130_fd_sc_hd__ss_100C_1v60.lib

The parts run from -40 C to 125 C, but the kit ships no corner above 100 C. A result at 125 C, or at any temperature outside the shipped corners, extrapolates the kit, and the report marks it so.

Running Ixlo
------------

``make run`` runs every step on the default design. It first installs the package and its dependencies (numpy, scipy, pandas, matplotlib and pytest) with pip into the Python that runs make, once for each Python, so you can run it from a fresh clone in an empty virtual environment. ``make test`` installs in the same way. Each step reads and writes files under build/, so you can rerun one step alone with ``python3 -m ixlo.cli STEP`` (or ``ixlo STEP`` once installed).

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
   * - ``extract``
     - the kit's GDS
     - build/extract/sky130_fd_sc_hd__CELL.spice
   * - ``characterize``
     - extracted netlists, kit models and Liberty headers, and the route file for each driver's load axis
     - build/char/CELL/CORNER.json (stage and timing tables)
   * - ``nets``
     - the route file
     - build/nets/CORNER/routes.spef and routes.v
   * - ``sdf``
     - designs/paths.toml, build/char, lib/ixlo_CORNER.lib
     - build/nets/CORNER/PATH.sdf, PATH.v and PATH.spef for each timed path, read back by OpenSTA
   * - ``analyze``
     - the route file, build/char, lib/ixlo_CORNER.lib for drivers not characterised afresh, reports/domain/limits.toml
     - build/report/results.csv
   * - ``report``
     - build/report/results.csv
     - build/report/report.md
   * - ``compare``
     - nets/default.toml and nets/drawn.toml, lib/ixlo_CORNER.lib, build/char, reports/domain/limits.toml
     - build/report/compare.csv, compare.md, histograms/ and compare/, and a section of report.md
   * - ``run``
     - the route file, then what each step above reads
     - what each step above writes, and the Liberty of the drivers characterised afresh in build/lib/ixlo_CORNER.lib

Every step takes the same options.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--cells CELL ...``
     - drivers to extract, characterise and analyse. An unknown name is refused with the list of known drivers
     - all six
   * - ``--characterize CELL ...``
     - drivers among ``--cells`` whose timing tables are characterised afresh, with a load axis that reaches the route file's heaviest net. Every other driver gets its stage tables only and is timed on the committed lib/ixlo_CORNER.lib. Give the option with no name to time every driver on the committed Liberty
     - inv_2 buf_8
   * - ``--corners CORNER ...``
     - corners
     - ss_n40C_1v60 ss_100C_1v60
   * - ``--routes FILE``
     - route file, or a quoted glob of route files. Characterisation sizes each driver's load axis from the heaviest of these routes that the driver analyses, and ``nets`` and ``analyze`` read the same routes
     - nets/default.toml
   * - ``--jobs N``
     - worker processes for characterisation and analysis; 0 takes every core
     - 0 (``make run`` passes the core count)
   * - ``--input-transitions NS ...``
     - input transitions in ns at which every route is analysed
     - the route file's ``[analysis]`` value, else 0.06 0.4
   * - ``--arc CELL:PIN[:WHEN]``
     - the arc through which a driver drives every route that names no arc of its own (for example ``'mux2i_2:S:A0&!A1'``, quoted for the shell). Repeat it for each driver
     - each driver's first arc
   * - ``--debug``
     - print the traceback of an error
     -

``run`` reads and checks the route file before Magic starts, so a fault in a route stops the run at once. Every error is printed as one line that names the file, the line of the offending key and what was expected, and the command exits with status 1.

``analyze`` runs the model for each driver and corner on its own worker, then gives every net that leaves the model's domain a direct ngspice run of its own on the next free worker. It prints a line as each job ends, with the nets done of the total and the direct runs under way. Each direct run holds one net, so its cached result depends on that net alone. When you change one route, only that route runs again, and every other row stays exactly as it was.

``make run`` analyses all six drivers at both corners on nets/default.toml. It characterises the timing tables of inv_2 and buf_8 afresh, as CI does, and times clkbuf_4, nand3_1, mux2i_2 and ebufn_2 on the committed Liberty, with the stage tables of all six built in the run. A driver that is not characterised afresh must be in the committed Liberty at every corner of the run, or the run stops before Magic starts. results.csv names the source of every row's timing tables in its ``tables`` column, and report.md says it once for each driver and corner. Characterisation prints the driver and corner on every line, and a job that has printed nothing for 50 s prints the step it is at. ``analyze`` prints its progress line as each job ends and again whenever 50 s pass without one.

A timing table whose grid refinement did not converge is never used. ``characterize``, ``analyze`` and ``run`` stop with status 1 and a message that names the driver, the corner, the arc and the file, before any route is analysed. The run stops rather than mark the rows, because a table that missed its refinement limit can be wrong anywhere on its grid and a marked report is still read. To go on, either leave the driver out of ``--characterize`` so that it is timed on the committed Liberty, or characterise it against a lighter route file with ``ixlo characterize --routes FILE`` and then run ``ixlo analyze`` on your routes, where a net heavier than the table's load axis goes direct.

Characterisation merges its stage and timing tables into build/char/CELL/CORNER.json. A file there that is not a JSON object, such as a truncated copy, is moved aside to CORNER.json.unreadable with a line that names both files, and a new file is begun, so that the next ``characterize`` rebuilds it. ``analyze`` on such a file stops with the file named and the ``ixlo characterize`` command that rebuilds it.

Note that ``run`` characterises the timing tables of ``--characterize`` again before it analyses. Where the heaviest route of a driver lies past 3.5 times the driver's max_capacitance, it sets the top of that driver's load axis, so a change to that route's load moves every interior load point of the axis and with it every model row of the driver. ``analyze`` alone keeps the tables as they are.

``make lib`` characterises all six drivers at both corners and rewrites lib/ixlo_CORNER.lib, which is committed, lib/withheld/ixlo_CORNER.lib, which holds the timing groups withheld from it, and lib/sample/ixlo_CORNER.lib, which holds inv_2 and buf_8 from the same run. CI characterises those two afresh and compares them with lib/sample. A driver whose timing tables were not characterised in the build at hand (the other four, in CI) is analysed on the tables of the committed Liberty, with its stage tables from the build. Rerun it whenever the characteriser, a deck template or a grid changes. ``make domain`` measures the model's domain on the fit routes and rewrites reports/domain/, which is committed too. Rerun it whenever the model, the stage tables or the fit routes change. ``make test`` builds the CI sample, then runs the unit tests in the background beside ``signoff run signoff/ixlo.toml`` and prints their log after signoff's. It fails when either fails.

Routes
------

Routes are described in nets/default.toml, one ``[[route]]`` table each. An optional ``[analysis]`` table sets ``input_transitions_ns``, the list of input transitions in ns at which every route is analysed. Each must lie within every analysed driver's input axis. ``--input-transitions`` overrides it, and files read through one glob must agree on it.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - an identifier, unique over all route files
   * - ``set``
     - fit, unseen, asymmetric, resistive or drawn
   * - ``layer``
     - met2, met3 or met4
   * - ``width_um``
     - the drawn width in um, or ``"min"`` for the kit's minimum width
   * - ``length_um``
     - the route length in um
   * - ``load_ff``
     - the far-end sink load in fF
   * - ``drivers``
     - optional list of the drivers that analyse the route (default: all). A driver's load axis reaches the heaviest route that it analyses. A name that is not a known driver is refused, and so is a driver that the run does not analyse, so that no route drops out of the results unseen
   * - ``input_pin``
     - optional input pin of the arc that drives the route, for every driver in ``drivers``, which must then be given. Without it the route takes the arc chosen with ``--arc``, else the driver's first arc
   * - ``when``
     - the Liberty condition of the arc, needed where the pin has arcs under several side states (mux2i_2's A0, A1 and S)

A route of the set ``drawn`` (nets/drawn.toml) may also turn and change layer:

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``turn_at_um``
     - the distance from the driver at which the route turns by 90 degrees
   * - ``via_at_um``, ``via_layer``
     - the distance at which the route climbs or drops through a via stack, and the layer it continues on

Every arc of the six drivers that the Liberty holds can drive a route. Each driver's first arc is its data arc (A to Y or X for inv_2, buf_8, clkbuf_4 and nand3_1, A0 to Y when ``!A1&!S`` for mux2i_2, A to Z for ebufn_2). Side inputs are held at the levels of the arc's ``when`` (nand3_1's other inputs high). A pin that the driver does not have, a ``when`` that it does not have and a ``when`` left out where the pin has several are refused on the line of the key. results.csv and report.md name the arc of every row.

ebufn_2's TE_B to Z three_state_enable arc is withheld from the Liberty at both corners, so a route or ``--arc`` that names TE_B is refused with the key of the arc's row on signoff/pending. The enable delay depends on how long the driver was off before it is enabled, and no single table holds every such history within 5% or 2 ps. At 0.5 fF the withheld tables, made after a 1.5 ns disable, are up to 16.41% fast in delay and 25.58% slow in transition against a driver that has been off for good (ss_100C_1v60, ``python3 -m ixlo.bench.tristate``, 2026-12-21). doc/methods.rst (Characterisation) gives both corners and edges. A disable arc cannot drive a route, because it leaves the route floating. Note that OpenSTA then times no TE_B to Z enable through ebufn_2 and gives no warning about it, while the disable arcs and the A to Z arc are timed as before.

Ixlo draws a drawn route with KLayout, extracts it with Magic and analyses the extraction split into segments, where every other route is analysed on the tech-file ladder of its description. ``make extract`` and the ``run`` step draw and extract the drawn routes into build/drawn/; ``python3 -m ixlo.nets.analysed`` then prints the extracted totals against the tech file. Lengths, turns and via points must fall on the kit's 5 nm grid.

Wire resistance is the sheet resistance of the Magic tech file's ngspice() style, scaled to the corner's temperature with the kit's tc1 and tc2 for that metal. The ground capacitance per um is the area capacitance times the width plus twice the fringe capacitance. The SPEF that Ixlo writes carries the scaled resistance, so decks and OpenSTA never scale it again.

Slices and the 2X rule
----------------------

A slice is a group of parallel signals between a VPWR strap and a VGND strap on the same layer, all of one length. A two-layer slice adds signals on a second layer under the same straps. Every driver sits at the near end, at the grid's tap, where both straps are tied to the ideal supply, and every signal ends in its far-end load. The return current of each edge flows back to the tap along both straps in parallel.

Slices are described in nets/slices.toml, one ``[[slice]]`` table each, with one inline table per signal in the ``signals`` list.

.. list-table::
   :header-rows: 1

   * - Slice key
     - Meaning
   * - ``name``
     - an identifier, unique over the file
   * - ``set``
     - fit, unseen or return
   * - ``length_um``
     - the length of every wire of the slice in um
   * - ``strap_layer``
     - the layer of both straps (met2, met3 or met4)
   * - ``vpwr_width_um``, ``vgnd_width_um``
     - the width of the VPWR strap (the leftmost wire on its layer) and of the VGND strap (the rightmost)
   * - ``vgnd_spacing_um``
     - the spacing from the strap layer's rightmost signal to the VGND strap, or from VPWR where the strap layer holds no signal
   * - ``signals``
     - the signals, each layer's written together from left to right, the strap layer's first

.. list-table::
   :header-rows: 1

   * - Signal key
     - Meaning
   * - ``layer``
     - met2, met3 or met4
   * - ``width_um``
     - the drawn width in um
   * - ``spacing_um``
     - the spacing to the wire on its left on the same layer. The first signal on the strap layer is spaced from the VPWR strap. The first signal on another layer has no wire to its left and must leave the key out
   * - ``driver``
     - the short name of one of the six drivers
   * - ``load_ff``
     - the far-end load in fF
   * - ``switching``
     - optional, ``false`` for a quiet signal (default ``true``)
   * - ``name``
     - optional, unique within the slice (default s1, s2 and so on in file order)

Every width and spacing is a number in um or ``"min"`` for the layer's minimum width or spacing in the kit. The reader lists each slice's wires layer by layer from left to right, the strap layer first with VPWR as its first wire and VGND as its last. A missing key, an unknown key, layer or driver, a width or spacing that is not positive or lies below the layer's minimum, a repeated name and a line that is not valid TOML are refused with the file and the line.

The 2X rule
~~~~~~~~~~~

The conductance of a wire per unit length is its width over its sheet resistance scaled to the corner. The return conductance of a slice is the sum of the conductances of its two straps, and its activity is the count of its switching signals, which can all switch in the same direction at once. The slice passes the 2X rule when

    ratio = (return conductance / activity) / smallest signal conductance >= 1.

The ratio is computed in exact rational arithmetic. Each width, sheet resistance and corner scale becomes the fraction that its decimal text spells, and the ratio takes only sums, products and quotients of these, so a slice at exactly 1.02 passes and one at exactly 0.98 fails. Floating point would put a ratio of exactly 1 a unit in the last place off (0.4 um and 0.8 um straps over four 0.3 um met3 signals give 1.0000000000000002). A slice with no switching signal is refused.

Where the straps and the signals share one layer, the sheet resistance and its corner scale cancel, and the ratio is the same at both corners. A two-layer slice's met2 signals take met2's sheet resistance and scale, so its ratio moves with the corner.

.. list-table::
   :header-rows: 1

   * - Slices (set return)
     - Signals
     - Straps
     - Ratio at ss_n40C_1v60
     - Ratio at ss_100C_1v60
   * - m3_DRIVER_1mm_r102, m3_DRIVER_2mm_r102
     - four minimum met3 at minimum spacing, 10 fF each
     - 0.612 um each
     - 1.02
     - 1.02
   * - m3_DRIVER_1mm_r098, m3_DRIVER_2mm_r098
     - four minimum met3 at minimum spacing, 10 fF each
     - 0.588 um each
     - 0.98
     - 0.98
   * - m3_buf8_1mm_unequal
     - four minimum met3 buf_8 at minimum spacing, 10 fF each
     - VPWR 0.4 um, VGND 0.8 um
     - 1
     - 1
   * - m2m3_buf8_1mm
     - four minimum met3 and four minimum met2 buf_8, 10 fF each
     - 0.612 um each
     - 2.978144
     - 2.863777

DRIVER stands for buf8, inv2 or clkbuf4, and buf_8, inv_2 or clkbuf_4 drives all four signals of the slice. The ratios are those that the 2X rule gives on the kit's sheet resistances and temperature coefficients, and ``python3 -m pytest -s tests/test_slices.py`` prints them.

The slice network
~~~~~~~~~~~~~~~~~

The screen analyses a slice on a linear RC network whose ground is the ideal supply at the tap. Each signal and each strap is cut into the same equal segments as a route ladder (each at most 20 um long, and at least 10 of them), each a pi section, so the positions of all wires line up. Each segment of a signal places its area and fringe capacitance half on the VPWR node and half on the VGND node at the same position, sidewall capacitance to a neighbouring signal stays a coupling capacitance, and sidewall capacitance to a strap goes to that strap's node. The far-end load is split equally between the two strap nodes at the far end. A strap's own area and fringe capacitance goes to ground, and its first segment's resistor ties it to the tap. The network with ideal rails has no strap resistance, so every capacitance to a strap goes to ground. Its capacitance equals the real network's capacitance on the signals, which leaves out only the straps' own.

The delay push
~~~~~~~~~~~~~~

``ixlo return`` screens every slice of ``--slices`` (nets/slices.toml by default) at the run's corners and writes build/report/return.csv and return.md. It is not part of ``run``. The screen reduces the slice network by PRIMA with one current port for each driver, and integrates the current-source models of all the drivers together, every input ramping at once (0.06 ns), so that every signal switches in the same direction. Each driver is anchored as in the delay model, to its table's delay at its signal's whole capacitance. The same is done on the network with ideal rails, and the push of each signal and output edge is the increase of its far-end delay over the ideal-rail delay, in percent of the ideal-rail delay.

The far end is read as its receiver sees it. With the tap at the near end, the return current lifts the strap nodes at the far end in the direction of the edge, so the far-end voltage against the tap's ground crosses its threshold sooner with resistive straps, and the push read that way came out negative on every slice that was run (-0.9% to -6.1% in direct runs of four buf_8 signals on 1 mm and 2 mm of met3 at both corners, ``python3 -m ixlo.screens.slice_direct``, 2026-12-21). A receiver switches against its own rails, the two strap nodes at the far end. The push is therefore read against the midpoint of their bounces, and also against each of them alone. On equal straps the three readings agree. On unequal straps they differ (on m3_buf8_1mm_unequal at ss_100C_1v60, 5.10% against VPWR, 3.25% at the midpoint and 1.36% against VGND, from ``python3 -m ixlo.bench.return_path --corner ss_100C_1v60`` at bb10447, 2026-12-21), and the verdict takes the larger rail reading against the margin of 4% of delay for each switching layer.

The 2X rule and the push margin are separate checks. The rule follows from the widths alone, while the push grows with length far more than with the ratio (in the same return bench runs, each 0.98 slice's worst push lies 0.03 to 0.3 points above its 1.02 twin's, while the 2 mm slices push 2.3 to 2.8 times as much as the 1 mm ones). A signal heavier than its driver's table has no anchor, so ``ixlo return`` runs its slice directly in ngspice, as the analysis runs a net past its table, and marks its rows ``direct`` (inv_2 on 2 mm of met3, 604 fF against a table that ends at 395 fF). Those rows read the far end against the midpoint alone.

The return bench (``python3 -m ixlo.bench.return_path``) confirms the screen at each corner with direct ngspice runs of the extracted drivers on every slice, written by a writer of their own in 50 um sections, both with straps and with ideal rails, in one batch for each driver set. It prints the worst difference between the screen's push and the direct push (at most 1 point), the count of 1.02 slices that fail the rule and of 0.98 slices that pass it (both 0), and the count of cases where a 0.98 slice does not push more than its 1.02 twin (0).

Inductance screen
-----------------

No inductance extractor is run. The screen finds each line's inductance per unit length from its capacitance, as L = er / (c0^2 C), where er is the tech file's dielectric constant of the layer and C is the capacitance per unit length to every quiet conductor around the line, all of which are taken as its returns. R is the sheet resistance scaled to the corner over the width. A net is flagged when its length l lies inside the two-sided inequality of the power grid noise paper,

    tr / (2 sqrt(LC)) < l < (2 / R) sqrt(L / C),

where tr is the transition at the line's input (the driver pin). The same C enters L and the inequality, so sqrt(LC) is the line's flight time per unit length (6.58 ps/mm on minimum met3, as ``python3 -m pytest -s tests/test_inductance.py`` prints). As the seminar notes caution, the relation assumes a lossless, uniform line. The margin is the driver's transition over the net's whole capacitance (wire and load), over twice the line impedance sqrt(L / C). With the load included it never exceeds the lower bound over the length, so a net with a margin above 1 cannot be flagged, and the margin is the factor by which it misses.

``ixlo inductance`` screens every route of ``--routes`` and of nets/drawn.toml, for each driver that analyses it (the route's drivers, or every driver of ``--cells``), and every signal of ``--slices`` with its own driver, at the run's corners. It writes build/report/inductance.csv and inductance.md and is not part of ``run``. tr is Ixlo's driver slew from the analysis (the model, or the direct run outside the model's domain). For each input transition of the run the slower output edge is taken, and of those the faster, which gives the smaller lower bound. Where build/report/results.csv and provenance.json name the same route file, by its SHA-256, the rows of a route whose set, layer, length, load and arc agree are used, and every other route is analysed by the step itself. A results.csv without the needed columns stops the step.

A route's C is its area and fringe capacitance only, because the route files have no neighbours. A slice signal adds its sidewall capacitance to a strap beside it on its own layer (and to a quiet signal), but not to a switching signal, which is no return. Its transition is the driver slew of the signal's driver on a route of the signal's layer, width, length and load. That route lacks the slice's sidewall capacitance, so its driver slew is faster than the slice's and its lower bound smaller.

A drawn route on two layers (drawn_m2_m4_1500_min) is judged over its whole length with the line of each of its layers, and is flagged where either line holds the inequality. Each line's margin takes the net's capacitance as that line over the whole length with the load, and the route's margin is the smaller of the two. The route's flight time and its resistance lie between those of its two lines over the whole length, so neither bound can be looser than the worse of the two lines gives. Judging each leg by its own length would leave out the flight time of the other leg. inductance.csv has a row for each of the route's layers, and the route's verdict and margin stand on both.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - ``set``, ``route``
     - the route set and name; a slice signal is named SLICE.SIGNAL in the set ``slice``
   * - ``layers``, ``layer``
     - every layer of the route, and the layer of this row's line
   * - ``length_um``, ``layer_length_um``
     - the route's whole length, and its length on this row's layer
   * - ``driver``, ``corner``
     - the analysing driver and the corner
   * - ``input_ns``, ``tr_ps``, ``tr_source``
     - the input transition that gave tr, the driver-pin transition, and its source (``results.csv``, ``model`` or ``direct``)
   * - ``r_ohm_per_mm``, ``c_ff_per_mm``, ``l_nh_per_mm``
     - R, C and L per unit length of the line
   * - ``flight_ps_per_mm``, ``z0_ohm``
     - sqrt(LC) and the line impedance sqrt(L / C)
   * - ``lower_mm``, ``upper_mm``, ``layer_inside``
     - both bounds, and whether the route's whole length lies between them on this line
   * - ``total_c_ff``, ``margin``, ``verdict``
     - the net's whole capacitance on this row's line, the route's margin, and ``flagged`` or ``not flagged``

A net whose analysis gives no driver slew (a Ceff that does not converge) is reported as undecided with no margin, and the step exits with status 1 after writing both files. A zero width or an unknown layer stops the step with the route's name. inductance.md repeats the caution, states that no extractor is run, names every flagged route and the smallest margin, and gives for each route and corner the driver of the smallest margin with its transition and bounds.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - lib/ixlo_CORNER.lib
     - the Liberty of all six drivers at one corner, committed
   * - lib/withheld/ixlo_CORNER.lib
     - the timing groups withheld from lib/ixlo_CORNER.lib because their tables miss ngspice (ebufn_2's TE_B to Z enable), from the same run, committed for the tristate bench. It is not meant for a timer
   * - lib/sample/ixlo_CORNER.lib
     - inv_2 and buf_8 from the same run, committed, for CI's rebuilt check
   * - build/lib/ixlo_CORNER.lib
     - the Liberty of the drivers characterised afresh in the latest run. A run that characterises no driver afresh removes it
   * - build/nets/CORNER/routes.spef, routes.v
     - one net per route and analysed driver (``ROUTE__CELL``), driven by its own instance of that driver (``ROUTE__CELL_drv``, input port ``ROUTE__CELL_in``, other inputs tied to the analysed arc's side levels) and ending at an output port (``ROUTE__CELL_far``). The SPEF holds the whole ladder with its far-end load, so the net's total capacitance in OpenSTA is the ladder's
   * - build/report/results.csv, report.md
     - Ceff, driver and far-end delay and slew, and the wire delay, for every route, driver, input transition and edge
   * - build/report/inductance.csv, inductance.md
     - the inductance screen of every route and slice signal, described under Inductance screen
   * - build/report/provenance.json
     - the facts of the analysis that report.md states: date, commit, ngspice, Magic and kit versions, extraction styles, route files and their SHA-256
   * - build/nets/CORNER/PATH.sdf, PATH.v, PATH.spef
     - the SDF, Verilog and SPEF of each timed path of designs/paths.toml, written by ``sdf`` (and so by ``make run``) in the same way as the paths bench writes them. OpenSTA reads them with the committed Liberty, must give no warning, and its path arrivals must equal the sums of the SDF's values; its log is PATH/sta_sdf.log. A path whose cells are not all among ``--cells`` is left out with a line that says so
   * - build/paths/CORNER/PATH/sta/PATH.sdf
     - the SDF that the paths bench (``python3 -m ixlo.bench.paths``) writes for one timed path, with an IOPATH for each stage carrying Ixlo's driver delay and an INTERCONNECT to each sink carrying the far-end delay less the driver delay, for each output edge. OpenSTA's log of the run that reads it is sta_sdf.log in the same folder, and its path reports are sdf_paths.rpt. Under the sign-off tool the folder is PATH/sta in the bench's own run folder
   * - build/report/compare.csv, compare.md, histograms/CORNER_CELL_LAYER.png
     - Ixlo and OpenSTA's delay calculators against ngspice, described under Comparison with OpenSTA
   * - reports/compare.md
     - a committed copy of compare.md, whose header names the run that made it

Each result carries its path. ``model`` means the current-source model gave it. ``direct`` means the net lay outside the model's measured domain and was simulated in ngspice with the extracted driver on Ixlo's own ladder. The report gives the count of each and, for every direct net, the reason.

.. list-table::
   :header-rows: 1

   * - Reason
     - Meaning
   * - ``ratio``
     - for one of the net's cases, the pi resistance over the driver resistance (the slope of the table's delay against load over 10% either side of Ceff) exceeds the measured limit of reports/domain/limits.toml at the case's input transition
   * - ``input_transition``
     - one of the net's input transitions lies below the fastest, or past the slowest, fit transition of the domain measurement (0.03 ns and 5 ns), where the domain has no limit
   * - ``max_capacitance``
     - the net's total capacitance exceeds the measured multiple of the driver's max_capacitance at one of its input transitions. A net heavier than the table's load axis goes direct with no Ceff

The limits are measured at fit input transitions of 0.03, 0.2, 0.8 and 5 ns. A case at one of them takes its limits, and a case between two takes the smaller limits of the two.

Every row also gives Ceff and the table's delay and slew at Ceff, which are what a table-based timer sees. A net heavier than the table's load axis has no Ceff on the table, so its Ceff is found by the same closed-form charge into the pi model, with the direct run's driver slew in place of the table's. results.csv names the source of each Ceff in ``ceff_source`` (``table`` or ``direct slew``).

report.md begins with the run's provenance and a summary of each driver and corner. For each corner it then ranks the ten slowest cases by far-end delay and by far-end slew, and it lists every case whose driver slew exceeds the driver output pin's max_transition, or whose far-end slew exceeds the library's default_max_transition, both read from the committed Liberty of the corner. Last, each route has a table of its own, in the route file's order, with both corners side by side for each driver, input transition and edge: the path and why, Ceff (marked * where it comes from the direct slew), driver delay and slew, wire delay (far-end delay less driver delay), and far-end delay and slew. A missing or garbled results.csv or provenance.json, or a committed Liberty without max_transition, stops ``ixlo report``.

A net whose Ceff iteration does not converge in 30 iterations is reported as not converged, with no delay. A lookup outside a driver's table, a stage node outside its stage table, a Newton iteration that does not converge in 20 iterations and an integration that does not finish in 20,000 steps are each an error for that net, never an extrapolation or a default.

Comparison with OpenSTA
-----------------------

``ixlo compare`` times the same nets with Ixlo, with OpenSTA 3.1 and with ngspice, and reports how far Ixlo and each of OpenSTA's delay calculators lie from ngspice. ``run`` ends with it, so ``make run`` writes its outputs. It takes every route of the unseen, resistive and drawn sets of nets/default.toml and nets/drawn.toml, whatever ``--routes`` gives, and every driver of ``--cells`` that the committed Liberty of the corner holds, each on its first arc. The input transitions are those of the run. The drawn routes are drawn and extracted first, as ``extract`` does.

The three methods see the same routes:

- ngspice runs the extracted driver on the separately written reference ladders, in the batches of the delay bench, so a deck that was run before comes from build/cache.
- Ixlo analyses the routes as ``analyze`` does, on the timing tables of the committed Liberty, and a net outside the model's domain goes direct.
- OpenSTA reads the committed Liberty of the corner with the SPEF and Verilog that ``nets`` writes (one instance of each driver per route), in one process for each calculator, corner and input transition.

The drivers and corners run side by side with two ngspice processes each, mux2i_2, ebufn_2 and nand3_1 first because their reference batches take longest. ``compare`` prints a line as each driver and corner ends, and a line with the step it is at whenever 50 s pass without one.

.. list-table::
   :header-rows: 1

   * - Calculator
     - Note
   * - ``dmp_ceff_elmore``
     - Ceff on the table, with an Elmore wire delay to the far end
   * - ``dmp_ceff_two_pole``
     - Ceff on the table, with a two-pole wire delay
   * - ``arnoldi``
     - a reduced-order model of the net
   * - ``prima``
     - falls back to the ``dmp_ceff_elmore`` result without a message, because the Liberty holds no output current data
   * - ``lumped_cap``
     - the table at the total net capacitance, with no wire delay
   * - ``ccs_ceff``
     - not run, because the Liberty holds no CCS groups. A Liberty with output current groups is refused, because it would make ``ccs_ceff`` apply and change what ``prima`` computes

The values come from OpenSTA's timing graph. After ``set_input_transition`` on every input, ``set_delay_calculator`` and a discarded ``report_checks``, the arrival and slew of each edge are read with ``get_property`` at the driver's output pin and at the pin of the far port. Note these habits of OpenSTA 3.1:

- ``report_dcalc`` prints the table value at the total net capacitance for ``arnoldi``, ``prima`` and ``lumped_cap``, not what they compute, and prints nothing for the wire arc to an output port. Its text is kept for reference only.
- ``get_property`` of an arrival as the first timing query after ``read_spef`` ends in a segmentation fault, so a ``report_checks`` comes first.
- Setting ``dmp_ceff_two_pole`` after ``dmp_ceff_elmore`` in the same process drops the wire delay, so each calculator runs in a process of its own.
- A port object has no arrival property, so the far end is read on the port's pin.
- OpenSTA adds ebufn_2's own Z pin capacitance to the route, which Ixlo's driver model already holds.

A calculator that gives no value is an error for the whole step, never a blank. This covers a missing value, ``NA``, a line that the script does not print, a crash, and any warning or error line in OpenSTA's output.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - build/report/compare.csv
     - one row per corner, driver, route, input transition, output edge and quantity (``driver_delay``, ``driver_slew``, ``far_delay``, ``far_slew``), in the route files' order. Each row holds the ngspice value, Ixlo's value and path, each calculator's value, and the error of Ixlo and of each calculator against ngspice
   * - build/report/compare.md
     - for each corner, method and layer, the worst error (with its sign) and the median of the errors' magnitudes of each quantity
   * - build/report/histograms/CORNER_CELL_LAYER.png
     - the errors of every method, one panel per quantity
   * - build/report/compare/CORNER/
     - the SPEF and Verilog of the compared nets, and for each calculator and input transition OpenSTA's log and timing.txt, which holds each net's values beside the ``report_dcalc`` text of its driver arc

An error is the method's value less ngspice's, in percent of ngspice's value, or in percent of 40 ps where ngspice's value is shorter, as in the delay bench. A drawn route counts under the layer that the route file gives it, which is the layer at its driver, so drawn_m2_m4_1500_min counts under met2. report.md links compare.md and the histograms in a section of its own, whichever of ``report`` and ``compare`` ran last.

Copy compare.md to reports/compare.md when you commit new figures. Its header names the command, the commit and the date of the run.
