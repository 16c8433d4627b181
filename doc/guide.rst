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

``make run`` runs every step on the default design. Each step reads and writes files under build/, so you can rerun one step alone with ``python3 -m ixlo.cli STEP``.

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
   * - ``extract``
     - the kit's GDS
     - build/extract/sky130_fd_sc_hd__CELL.spice
   * - ``characterize``
     - extracted netlists, kit models and Liberty headers
     - build/char/CELL/CORNER.json (timing tables)
   * - ``python3 -m ixlo.cells.stages``
     - extracted netlists and kit models
     - the stage tables in build/char/CELL/CORNER.json
   * - ``nets``
     - nets/default.toml
     - build/nets/CORNER/routes.spef and routes.v
   * - ``analyze``
     - routes, characterisation results
     - build/report/results.csv
   * - ``report``
     - results.csv
     - build/report/report.md
   * - ``run``
     - all of the above, and the Liberty of the run in build/lib/
     -

``make lib`` characterises every driver at both corners and rewrites lib/ixlo_CORNER.lib, which is committed. Rerun it whenever the characteriser, a deck template or a grid changes. ``make domain`` measures the model's domain on the fit routes and rewrites reports/domain/, which is committed too. Rerun it whenever the model, the stage tables or the fit routes change. ``make test`` builds the CI sample, runs the unit tests and then ``signoff run signoff/ixlo.toml``.

Routes
------

Routes are described in nets/default.toml, one ``[[route]]`` table each.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - an identifier, unique over all route files
   * - ``set``
     - fit, unseen, asymmetric or resistive
   * - ``layer``
     - met2, met3 or met4
   * - ``width_um``
     - the drawn width in um, or ``"min"`` for the kit's minimum width
   * - ``length_um``
     - the route length in um
   * - ``load_ff``
     - the far-end sink load in fF
   * - ``drivers``
     - optional list of the drivers that analyse the route (default: all). A driver's load axis reaches the heaviest route that it analyses

Wire resistance is the sheet resistance of the Magic tech file's ngspice() style, scaled to the corner's temperature with the kit's tc1 and tc2 for that metal. The ground capacitance per um is the area capacitance times the width plus twice the fringe capacitance. The SPEF that Ixlo writes carries the scaled resistance, so decks and OpenSTA never scale it again.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - lib/ixlo_CORNER.lib
     - the drivers' Liberty at one corner, committed
   * - build/lib/ixlo_CORNER.lib
     - the Liberty of the latest characterisation run
   * - build/nets/CORNER/routes.spef
     - every route's ladder, read by OpenSTA with routes.v
   * - build/report/results.csv, report.md
     - Ceff, driver and far-end delay and slew for every route, driver, input transition and edge

Each result carries its path. ``model`` means the current-source model gave it. ``direct`` means the net lay outside the model's measured domain and was simulated in ngspice with the extracted driver on Ixlo's own ladder. The report gives the count of each and, for every direct net, the reason.

.. list-table::
   :header-rows: 1

   * - Reason
     - Meaning
   * - ``ratio``
     - for one of the net's cases, the pi resistance over the driver resistance (the slope of the table's delay against load over 10% either side of Ceff) exceeds the measured limit of reports/domain/limits.toml
   * - ``max_capacitance``
     - the net's total capacitance exceeds the measured multiple of the driver's max_capacitance. A net heavier than the table's load axis goes direct with no Ceff

Every row also gives Ceff and the table's delay and slew at Ceff, which are what a table-based timer sees.

A net whose Ceff iteration does not converge in 30 iterations is reported as not converged, with no delay. A lookup outside a driver's table, a stage node outside its stage table, a Newton iteration that does not converge in 20 iterations and an integration that does not finish in 20,000 steps are each an error for that net, never an extrapolation or a default.
