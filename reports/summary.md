# Ixlo summary

This summary names the run that made each figure. The methods and the full tables are in doc/methods.rst.

| Figure | Value | Run |
|---|---|---|
| Kit median, ss_n40C_1v60, all six drivers | 8.65% (bound 10%) | `signoff run signoff/ixlo.toml` by `.ci/run` on a clean clone of 244cfb2, 2026-12-20 |
| Kit median, ss_100C_1v60, all six drivers | 8.99% (bound 10%) | the same run |
| Kit median of all six drivers with the load axes to 394.85 fF and ebufn_2's 100 kOhm disable pull | 8.61% (ss_n40C_1v60) and 8.75% (ss_100C_1v60) (bound 10%) | `signoff run signoff/ixlo.toml` by `.ci/run` on a clean clone of b748cec, 2026-12-21 |
| Kit median of all six drivers with ebufn_2's enable group withheld | 8.60% (ss_n40C_1v60) and 8.82% (ss_100C_1v60) (bound 10%) | `signoff run signoff/ixlo.toml --only liberty,logic,arcs,reference`, 2026-12-21 |
| Kit median of inv_2 and buf_8 alone (hrhc extraction) | 9.21% and 9.89% | `signoff run signoff/ixlo.toml`, 2026-12-19 |
| Kit median with nominal extraction | 8.74% and 10.25% | `signoff run signoff/ixlo.toml --only reference,arcs,liberty,logic` on the nominal extraction, 2026-12-19 |
| Arcs of all six drivers, with ebufn_2's TE_B to Z enable group withheld | 281 of 281 within 5% or 2 ps | `signoff run signoff/ixlo.toml --only liberty,logic,arcs,reference`, 2026-12-21 |
| ebufn_2's TE_B to Z enable tables, withheld from the Liberty and listed on signoff/pending, at 0.5 fF against runs after a 0.5 ns and a 2 us disable and from the settled state | worst cell_rise -16.41%, rise_transition +25.58%, cell_fall -5.36%, fall_transition +13.08% (ss_100C_1v60); -11.49%, +21.46%, -3.55% and +9.74% (ss_n40C_1v60), each against the settled state (bound 5% or 2 ps); no single table value holds every history | `python3 -m ixlo.bench.tristate --corner CORNER`, 2026-12-21 |
| Tristate bench, ebufn_2 Z capacitance against small-signal AC | 0.53% and 1.95% (bound 10%) | `python3 benches/tristate.py --corner CORNER`, 2026-12-20; 1.95% in the CI run of 244cfb2 |
| Tristate bench, disable points against a direct run, with the 100 kOhm disable pull | 0.010% and 0.046% (ss_n40C_1v60), 0.013% and 0.006% (ss_100C_1v60) (bound 5%) | `python3 benches/tristate.py --corner CORNER`, 2026-12-21 |
| Disable pull of ebufn_2, the strongest held within 10% of the swing | 100 kOhm: Z held at 1.473 V and 0.038 V (ss_n40C_1v60), 1.480 V and 0.050 V (ss_100C_1v60); 50 kOhm gives way (1.335 V and 1.362 V high) | `python3 -m ixlo.cells.pull`, 2026-12-21 |
| Second timed path (nand3_1, mux2i_2, ebufn_2), OpenSTA against ngspice | 4.33% (ss_n40C_1v60), 3.68% (ss_100C_1v60) (bound 10%) | the CI run of 244cfb2 and `python3 benches/paths.py --path nand_mux_ebuf --corner CORNER` |
| Delay bench, worst of clkbuf_4 | 1.61% (driver delay, ss_n40C_1v60) | `python3 benches/delay.py clkbuf_4 --corner CORNER`, 2026-12-20 |
| Delay bench, worst of nand3_1 | 1.96% (driver slew, ss_100C_1v60) | `python3 benches/delay.py nand3_1 --corner CORNER`, 2026-12-20 |
| Playback, worst of clkbuf_4 and nand3_1 | 0.56% (clkbuf_4, ss_100C_1v60) | `python3 benches/playback.py CELL --corner CORNER`, 2026-12-20 |
| Delay bench, worst of mux2i_2 | 1.51% (driver and far-end slew, ss_100C_1v60) | `signoff run signoff/ixlo.toml` by `.ci/run` on a clean clone of 5f0e72e, 2026-12-20 |
| Delay bench, worst of ebufn_2 | 1.03% (driver and far-end delay, ss_n40C_1v60) | the CI run of 5f0e72e |
| Playback, worst of mux2i_2 and ebufn_2 | 0.016% (ebufn_2, ss_100C_1v60) | the CI run of 5f0e72e |
| Delay bench, drawn set alone, worst of all six drivers | 1.88% (inv_2, driver and far-end slew, drawn_m4_800_min_turn, ss_n40C_1v60), every case on the model | `signoff run signoff/ixlo.toml` by `.ci/run` on a clean clone of 2e0c544, 2026-12-20 |
| Drawn routes, Magic against the tech-file ladder | resistance 1.04 to 1.51 times the ladder's (the cuts), capacitance within 0.22 fF | `python3 -m ixlo.nets.drawn --compare`, 2026-12-20 |
| Delay bench, worst of inv_2 | 1.94% (driver and far-end slew, ss_n40C_1v60) | the CI run of 244cfb2 |
| Delay bench, worst of buf_8 | 2.06% (driver and far-end delay, ss_n40C_1v60) | the CI run of 244cfb2 |
| Delay bench, least share of cases on the current-source model | 100% (inv_2), 94.1% (buf_8, ss_100C_1v60; bound 90%) | the CI run of 244cfb2 |
| Playback, worst | 2.34% (buf_8, ss_100C_1v60) | the CI run of 244cfb2 |
| Playback, asymmetric route | 1.75% (buf_8, ss_100C_1v60) | the CI run of 244cfb2 |
| Timed path, OpenSTA against ngspice | 6.23% (ss_n40C_1v60) | the CI run of 244cfb2 |
| Faults caught | 4 of 4 (pi_swapped, segment_doubled, anchor_sign, anchor_scale) | the CI run of 244cfb2 |
| Fault anchor_scale | caught at 17.4% | `signoff run signoff/ixlo.toml --only faults`, 2026-12-20 |
| Domain ratio limits at the 0.2 ns fit transition (pi resistance over driver resistance), measured for each fit transition through every arc of the delay bench | inv_2 0.758 and 1.003, buf_8 2.250 and 3.230, clkbuf_4 0.833 and 1.106, nand3_1 0.155 and 0.235, mux2i_2 0.365 and 0.482, ebufn_2 0.387 and 0.503 (ss_n40C_1v60 and ss_100C_1v60) | `python3 benches/domain.py CELL --corner CORNER`, 2026-12-20, and for ebufn_2 through its A to Z arc alone `python3 -m ixlo.bench.domain ebufn_2 --corner CORNER`, 2026-12-21, outputs in reports/domain/ |
| Domain reach, the governing limit over the highest ratio of the delay bench | 1.498 to 1.649 for all six drivers at both corners (wanted 1.25) | the same runs, and those of ebufn_2 of 2026-12-21 |
| Stage table operating point checks | worst 0.079% with 40 mV three-axis tables; with 80 mV three-axis tables and six more checks on each, 0.357% (ebufn_2, ss_n40C_1v60) and 0.282% (mux2i_2) (bound 1%) | `python3 -m ixlo.cells.stages` for all six drivers at both corners, and for mux2i_2 and ebufn_2 on the 80 mV grid, 2026-12-20 |
| Speed of the model against batched direct ngspice runs | 86 times faster per net (goal 100) | `make bench`, 2026-12-20 |
| CI time | 31 min, of which characterisation 12.6 min and signoff 15.4 min (244cfb2, two drivers' benches); 43 min (2fdec00) and 36 min (a546a8b), with four drivers' delay benches, while domain runs and benches loaded the same machine; 66 min (5f0e72e, six drivers' delay benches, the two longest started last, on a machine that probe runs loaded), of which characterisation 12.8 min and the benches 40 min; 54 min (2e0c544, with the drawn set and one reference batch per input transition), of which characterisation 14.2 min, unit tests 2.8 min and signoff 35.9 min; 18.2 min (afc83e2, 80 mV three-axis stage tables, references batched by window at 2.5 ps, mux2i_2's S arcs and ebufn_2's enable arcs added, unit tests beside signoff), of which characterisation 4.5 min and signoff with the unit tests 13.1 min; 54.4 min (48877af) and 54.5 min (8c5fc23, ebufn_2's enable arc withheld and the tristate bench's enable rows added), of which characterisation 8.3 and 8.75 min and signoff with the unit tests 45.0 and 45.6 min, over the design's 45 min (signoff/pending, budget:runs:ci_whole) | `.ci/run` on clean clones, 2026-12-20 and 2026-12-21 |
| Delay bench of the further arcs (mux2i_2 S to Y in both states, resistive set) | worst 0.53%, every case on the model | the CI run of afc83e2 |
| Delay bench, least share of cases on the model, after the domain per input transition | 100% for all six drivers at both corners | the CI run of afc83e2 |
| Timed paths with Ixlo's SDF, OpenSTA against ngspice | inv_buf 6.42% (ss_n40C_1v60) and 3.75% (ss_100C_1v60), nand_mux_ebuf 5.41% and 5.16% (bound 10%) | `python3 -m ixlo.bench.paths --path PATH --corner CORNER`, 2026-12-21 |
| Ixlo and OpenSTA's delay calculators against ngspice, unseen, resistive and drawn routes, six drivers, both corners (4608 rows) | worst Ixlo +2.19%, dmp_ceff_elmore and prima -30.5%, dmp_ceff_two_pole -30.6%, arnoldi +37.9%, lumped_cap +78.6%; medians 0.05% (Ixlo) to 1.31% (lumped_cap); tables in reports/compare.md | `python3 -m ixlo.cli compare --jobs 2` at b6737f2, 2026-12-21 |
| Bench figures before and after the bench package, the one port mapping, the one Liberty reader and the Corner objects | all 94 spec figures identical, and every case line of the delay, paths and tristate benches | the clean-clone CI runs of 64ccc9e and 8e2c40c, 2026-12-21 |
| `make run` from a fresh clone, six drivers and the comparison with OpenSTA | 8.9 min | `make run` on a clean clone of ebf191d with an empty HOME, 2026-12-21 |
| `make run` from a fresh clone, with the SDF of the timed paths and the inductance screen as well | 11.4 min | `make run` on a clean clone of d7850fb with an empty HOME, 2026-12-21 |
| Return-path screen against direct runs, 14 slices, every signal and edge | worst 0.32 points (ss_n40C_1v60) and 0.09 points (ss_100C_1v60) (bound 1); 2X classification of the 1.02 and 0.98 slices exact, every 0.98 slice pushing more than its 1.02 twin; two inv_2 slices past inv_2's table not screened | `python3 -m ixlo.bench.return_path --corner CORNER` at bb10447, 2026-12-21 |
| Fault rail_zero (straps without resistance in the screen) | push disagreement 7.16 points at ss_100C_1v60 (bound 1) | `python3 -m ixlo.bench.return_path --corner ss_100C_1v60` on a copy of af59d9c with tests/faults/rail_zero.patch applied, 2026-12-21 |
| Inductance screen, every route of the default, drawn and slice sets, six drivers, both corners (820 rows) | no route flagged; smallest margin 11.47 (fit_m2_5000_min_l5, buf_8, ss_100C_1v60) | `python3 -m ixlo.cli inductance` at d7850fb, 2026-12-21 |
| Inductance bench: ideal-ramp cases 2% either side of each bound, RLC against RC just inside the lower bound (10 um met4, 1.564 mm, 20 ps ramp behind 10 Ohm into 5 fF) | classification exact; RLC far delay +46.8% (ss_n40C_1v60) and +40.2% (ss_100C_1v60) over RC, slew -34.9% and -33.0%; second writer within 0.003% of 40 ps | `python3 -m ixlo.bench.inductance --corner CORNER`, 2026-12-21 |
