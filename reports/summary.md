# Ixlo summary

This summary names the run that made each figure. The methods and the full tables are in doc/methods.rst.

| Figure | Value | Run |
|---|---|---|
| Kit median, ss_n40C_1v60 (hrhc extraction) | 9.21% (bound 10%) | `signoff run signoff/ixlo.toml`, 2026-12-19 |
| Kit median, ss_100C_1v60 (hrhc extraction) | 9.89% (bound 10%) | the same run |
| Kit median with nominal extraction | 8.74% and 10.25% | `signoff run signoff/ixlo.toml --only reference,arcs,liberty,logic` on the nominal extraction, 2026-12-19 |
| Arcs of inv_2 and buf_8 | 52 of 52 within 5% or 2 ps | `signoff run signoff/ixlo.toml` by `.ci/run` on a clean clone, 2026-12-20 |
| Delay bench, worst of inv_2 | 1.94% (driver and far-end slew, ss_n40C_1v60) | the same run |
| Delay bench, worst of buf_8 | 2.06% (driver and far-end delay, ss_n40C_1v60) | the same run |
| Delay bench, least share of cases on the current-source model | 100% (inv_2), 94.1% (buf_8, ss_100C_1v60; bound 90%) | the same run |
| Playback, worst | 2.34% (buf_8, ss_100C_1v60) | the same run |
| Playback, asymmetric route | 1.75% (buf_8, ss_100C_1v60) | the same run |
| Timed path, OpenSTA against ngspice | 6.23% (ss_n40C_1v60) | the same run |
| Faults caught | 3 of 3 (pi_swapped, segment_doubled, anchor_sign at 5.39%) | the same run |
| Fault anchor_scale | caught at 17.4% | `signoff run signoff/ixlo.toml --only faults`, 2026-12-20 |
| Domain ratio limits (pi resistance over driver resistance) | inv_2 0.533 and 0.706, buf_8 1.584 and 1.445 (ss_n40C_1v60 and ss_100C_1v60) | `make domain`, 2026-12-20, outputs in reports/domain/ |
| Stage table operating point checks | worst 0.079% (bound 1%) | `python3 -m ixlo.cells.stages` for all six drivers at both corners, 2026-12-20 |
| Speed of the model against batched direct ngspice runs | 86 times faster per net (goal 100) | `make bench`, 2026-12-20 |
| CI time | 33 min, of which characterisation 14.5 min | `.ci/run` on a clean clone, 2026-12-20 |
