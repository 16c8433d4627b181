# Ixlo summary

This summary names the run that made each figure. The methods and the full tables are in doc/methods.rst.

| Figure | Value | Run |
|---|---|---|
| Kit median, ss_n40C_1v60 (hrhc extraction) | 9.21% (bound 10%) | `signoff run signoff/ixlo.toml`, 2026-12-19 |
| Kit median, ss_100C_1v60 (hrhc extraction) | 9.89% (bound 10%) | the same run |
| Kit median with nominal extraction | 8.74% and 10.25% | `signoff run signoff/ixlo.toml --only reference,arcs,liberty,logic` on the nominal extraction, 2026-12-19 |
| Arcs of inv_2 and buf_8 | 52 of 52 within 5% or 2 ps | `signoff run signoff/ixlo.toml`, 2026-12-19 |
| Delay bench, worst of inv_2 | 4.02% (driver slew, ss_n40C_1v60) | the same run |
| Delay bench, worst of buf_8 | 2.06% (driver delay, ss_n40C_1v60) | the same run |
| Playback, worst | 2.34% (buf_8, ss_100C_1v60) | the same run |
| Playback, asymmetric route | 1.75% (buf_8, ss_100C_1v60) | the same run |
| Timed path, OpenSTA against ngspice | 6.23% (ss_n40C_1v60) | the same run |
| Faults caught | 3 of 3 | the same run |
| Method domain limit | 0.061 | `python3 benches/domain.py CELL --corner CORNER`, 2026-12-19, outputs in reports/domain/ |
