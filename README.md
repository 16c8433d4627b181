# Ixlo

Ixlo judges long routes on sky130 blocks. It reduces each net to a pi model, finds the effective capacitance that the driver sees on the driver's own Liberty tables, and reports driver and far-end delay and slew at the two corners ss_n40C_1v60 and ss_100C_1v60. The waveforms come from a nonlinear current-source model of each driver, characterised from DC and AC runs of the extracted cell and tied to the driver's own table. It writes Liberty and SPEF for OpenSTA. Every number comes from Ixlo's own ngspice runs on its own Magic extractions of the kit's cells.

## Set-up and use

You need the sky130A kit under `$PDK_ROOT`, ngspice, Magic, OpenSTA (`sta`), Yosys, GNU make, Python 3.11 with pip and the sign-off command `signoff`, which the project needs as its sign-off tool. Drawn routes are drawn with KLayout's Python module (`klayout.db`), which pip installs as the `klayout` package where the Python does not have it already. Two commands do everything, from a fresh clone:

| Command | What it does |
|---|---|
| `make run` | installs the package and its Python dependencies with pip, extracts the six drivers, builds their stage tables, characterises the timing tables of inv_2 and buf_8 afresh (the other four are timed on the committed lib/ixlo_CORNER.lib), analyses the 52 routes of nets/default.toml with all six drivers at both corners and writes build/report/ |
| `make test` | installs in the same way, builds the CI sample (timing tables of inv_2 and buf_8, stage tables of all six drivers, characterised afresh), then runs every unit test beside `signoff run signoff/ixlo.toml`, printing the tests' log after signoff's |

From a fresh clone with an empty cache, `make run` of 5e0ba39 took 4.3 min on an 8-core machine (2026-12-21, 2416 result rows, 11 of 604 nets simulated directly). Both install into the Python that make runs (`PYTHON=python3` by default), once for each Python, so an activated virtual environment gets its own install.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, the list of what is not met or not built yet.

Other targets are `make lib`, which characterises all six drivers at both corners and rewrites the committed lib/ixlo_CORNER.lib and lib/sample/ixlo_CORNER.lib (the CI sample's cells from the same run, which CI's rebuilt check compares), `make domain`, which measures the current-source model's domain on the fit routes and rewrites reports/domain/, and `make bench`, which times the model per net against a batched direct ngspice run of the same nets.

## Documents

| File | Content |
|---|---|
| doc/guide.rst | user guide: commands, inputs and outputs |
| doc/methods.rst | characterisation, reduction and delay methods, with measured figures and the runs that made them |
| doc/design_review.rst | the review of the design, with the test or run that covers each finding |
| reports/summary.md | the main figures, each with the run that made it |
| signoff/pending | what is not met or not built yet |
