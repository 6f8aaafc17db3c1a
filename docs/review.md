# Review findings and where they are handled

The plan was checked against ten findings (R1 to R10) before the first cell was drawn. The table names, for each, the test or sign-off run that shows it handled, or the part of the work where it will be handled and the pending row that keeps it open until then.

| # | finding | handled by | state |
|---|---|---|---|
| R1 | trim search truncates | CAL switches a half-unit sink (two units in series) onto the output opposite the trim while the search runs, so keeping a bit while the decision has not flipped stops on the nearest code (`docs/design.md`, Trim). The `trimmed` bench searches that way from the comparator's own decisions with the inputs tied, never trying every code, and `tests/test_bench_trimmed.py` holds it on a behavioural comparator to the hand-worked nearest code, including the sample of -4.4 mV with a step of 0.9 mV, which takes code +5 and leaves +0.1 mV, and samples just either side of a half-step boundary. The trim planner aims at a step of at most 0.8 mV and a range of at least 9 mV and the predicted \|mean\| plus 4 sigma, and prints the residual budget (T2). The `trim` bench finds the threshold at all 31 codes, and `trim_range` and `trim_step` pass on the schematic at tt in every `signoff run` of `make test`. `make compare` holds the plan's step to the bench's within a factor of 1.5. The row `offset_trimmed` misses on the schematic through drift over temperature, not through the rounding (`docs/design.md`, Trimmed offset). | search built, row missed by drift |
| R2 | supply current over budget at hot, low-resistance corners | The bias resistor is `res_high_po` (`design/comparator.toml`, checked by `tests/test_netlist.py::test_bias_resistor`). The corners `ss_rhigh` and `ff_rlow` come from the locked limits, so every `signoff run` judges them. The `dc` bench in `make test` measures 11.63 uA at worst, at ff_rlow and 0.9 V (`supply_current/schematic` passes, the extracted item waits for the whole-block layout). | built on the schematic |
| R3 | pair handover between the common-mode test points | The locked rows are judged at 0.45, 0.5 and 0.55 V. The tail switch takes its reference from a replica of the NMOS pair (`comparator_bias`). The `dc` bench passes at all seven locked corners and common modes. The `delay` bench drives one input with the other at the reference as well as both symmetrically. On the schematic at code zero, as the bench runs it, the row misses at 21 of the 49 locked points, between 0.5 V and 0.9 V (worst 652 ns at ss_rhigh and 0.9 V), and at every common mode of the project corner `ss_cold` (ss, -20 C, 1.08 V), from 671 ns at 0.3 V to 5600 ns at 0.9 V, nearly all of it in the first stage. With the front's extracted wiring or at a nonzero trim code the delay is longer and misses at nearly every point, tt at every common mode included, and no bench runs either case yet (`comparator:spec:delay_5mv*`). | partly met |
| R4 | wildcard pending rows hide regressions | Every `signoff run` compares `signoff/pending` with the lock and fails on a row under which nothing fails. The `drc`, `lvs` and `pex` rows were removed when `comparator_front` passed them. `tests/test_pending.py` holds each `chavra:` row to the part it names. | built |
| R5 | power-up never simulated | The `powerup` bench ramps the supply from zero in 1 us and in 100 us and gives `started = 1` only when the supply current and OUT are valid after both. `startup/schematic` passes at the seven locked corners and at `ss_cold`, where the reference first failed to start and now starts through MBK (`docs/design.md`, Start-up). `tests/test_bench_noise_powerup.py` shows the bench giving `started = 0` at ff, -20 C for a netlist without the start-up chain and MBK. | built on the schematic |
| R6 | supply and noise benches miss the threshold | The `dc` bench bisects the 10%, 50% and 90% points of OUT, sweeps through the transition in steps of 0.15 of its width and takes the largest current of every point. `tests/test_benches.py` holds it to a calculated peak on either side of the threshold. The `noise` bench balances the last preamplifier stage and fails a run whose noise, `.ac` and DC gains disagree by more than 15% (`tests/test_bench_noise_powerup.py`, with the planted `tests/faults/noise_unbalanced.patch`). | built |
| R7 | delay prediction and delay bench measure different events | `chavra predict` integrates the bench's own events in all three of its drives, from the operating point 100 mV on the far side through the 5 mV step, so every stage starts clipped, with device currents and charges from the gm/ID tables. `chavra compare` in `make test` holds it to the `delay` bench within a factor of 1.5 at every locked corner and common mode (`tests/test_compare.py` has the cases just past 1.5 on either side). The worst ratio is in `docs/design.md`. | built |
| R8 | planted faults may never reach the simulated netlist | The layout generator places matched groups whose members differ in finger count or width and fills the gap with dummies (`tests/test_layout.py`, cases in `tests/cases/layout/`). The `[[fault]]` entries `half_input_w`, `half_trim_unit` and `trim_sign` change the design file, rebuild the netlist, the benches and the layout, and are run by every `signoff run` in `make test`. `half_input_w` is caught by `spec:offset_untrimmed/schematic` and `half_trim_unit` by `spec:trim_range/schematic`. `trim_sign` moves the trim from OUTP to OUTN in `trim.high_sinks`, from which the netlist takes the steering of the trim and of the half sink (`tests/test_netlist.py::test_trim_sign_follows_the_design`). The `trimmed` bench sets the sign in a fixed direction, and `tests/test_bench_trimmed.py` shows it running to full code on a comparator whose trim moves the wrong way. The sign-off cannot count `trim_sign` as caught while `spec:offset_trimmed/schematic` fails without it, so `comparator:faults:trim_sign` stays in `signoff/pending`. | built, trim_sign waits for its row |
| R9 | offset-sigma prediction has no data | The gm/ID tables carry the kit's threshold mismatch coefficient per device, and `chavra check-tables` holds it to a 200-pair run. `chavra predict` sums every device's mismatch at the solved threshold point, with the PMOS factor of 0.90 that the table check found, and `chavra compare` in `make test` holds the sum to the 40-sample `offset` row within a factor of 1.5 (worst 1.09 at 0.9 V, `docs/design.md`, Untrimmed offset). `tests/test_predict.py` checks one group against a calculation in its comments, and `tests/test_compare.py` has the cases just past 1.5. | built |
| R10 | CI time on two cores | `.ci/run` prints its own duration at the end of every run. A fresh clone of 42e6aba took 3640 s pinned to two cores (`taskset -c 0,1`) with an empty HOME and the shared folder beside it, over the limit of 60 minutes. Of that the spec check of the sign-off took 1563 s (`trim` about 460 s, `trimmed` 490 s, `offset` 320 s, `dc` 165 s, `delay` 110 s, `noise` and `powerup` about 50 s) and its faults 1295 s, and the unit tests and `make check-size` most of the rest. Since then every bench skips the direct Newton attempt of its operating points, the `trim`, `trimmed` and `offset` searches start from brackets about a predicted threshold, and the unit tests run one worker a core. The holds and the one-sided delay drives added to the `offset`, `trimmed` and `delay` benches. The duration of each landing is the one its `.ci/run` prints. | measured at each landing |

## Second review

A second reading of the plan raised three cases. Each is kept below with what covers it now.

| case | finding | state |
|---|---|---|
| 1 | The trim sinks mirror the constant-gm bias, whose current rises with absolute temperature, while the first-stage gm is held flat. A code found at 27 C therefore shifts the offset at other temperatures, and the trimmed row cannot see it because it searches and measures at one temperature. The trim reference also takes a current that falls with temperature (`docs/design.md`, Trim). The `trimmed` bench now holds the code found at 27 C and measures the residual again at -20 C, 37 C and 85 C, and the row takes the worst. The full-code shift still moves by 0.37 mV to 0.54 mV at tt (`trim_drift_mv`, Trim range and step), and the row misses (Trimmed offset). | bench built, drift not met |
| 2 | A search that sees only the comparator's decisions with the inputs tied stops on the last code before the decision flips, so it truncates. The CAL port switches a half-unit sink against the trim during the search, which turns truncation into rounding (R1 above). | built |
| 3 | A latching stage gives hysteresis that the midpoint of the two ramp crossings averages out. The `trimmed` bench takes the crossing farther from zero at each temperature, and a ramp that misses either crossing fails the run. `tests/test_bench_trimmed.py` has a behavioural comparator with hysteresis wider than the ramp, whose run must fail, and one with a small hysteresis, whose residual is the farther crossing. | built |

## Review of the first landing

The first landing was read and run again, and fourteen points were found wrong or unproven. Each is listed with the test or run that now covers it.

| # | point | covered by |
|---|---|---|
| 1 | `chavra plan --check` passed an infeasible plan, and a test asserted the infeasible plan as a pass | `chavra plan --feasible` exits 1 when the design's stage count or trim plan misses its aims. `tests/test_planner.py` holds it just inside and just past the gm ratio of the aims in both orders, the range aim and the stage-count margin (`test_feasible_at_the_gm_ratio`, `test_feasible_at_the_range_aim`, `test_stage_count_of_the_design`, `test_stage_margin_edge`). `tests/test_pending.py` lists `chavra:planner:feasible` exactly while that command fails on `specs/comparator.toml`. |
| 2 | the pairs were looked up at a fixed VSB, and the PMOS tables had no body-bias axis | The PMOS tables now have the VSB axis of the NMOS (0, 0.3 and 0.6 V), and `tests/test_tables.py::test_committed_tables_take_body_bias` checks that the current falls with VSB inside the grid and that a VSB past it fails, for both types. The planner takes ID, VDS and VSB of each input device from an operating point of the netlist (`templates/plan_op.spice.j2`). `test_lookups_take_the_operating_point` checks that these reach the lookup, and `test_lookup_matches_the_operating_point` holds the table's gm at that bias to within 2% of ngspice's at 0.3 V (PMOS) and 0.9 V (NMOS). |
| 3 | the weak-inversion peak sat at the grid's end | The VGS grid reaches -0.2 V (NMOS) and -0.5 V (PMOS), where gm/ID has levelled off, and `chavra check-tables` fails a peak at the top of the grid or one at the bottom that still rises by more than 0.2% in the last step (`tests/test_tablecheck.py::test_weak_inversion_peak_at_grid_end_fails`, `test_weak_inversion_levelled_at_the_lowest_vgs`). The models give no interior maximum, because gm/ID approaches its weak-inversion limit from below (`docs/design.md`, Device data and plan). |
| 4 | the carry-error test checked the code with itself, and the unit area left out `nf` | `test_carry_error` asserts 0.058788 mV, worked out in its comment. `test_unit_sigma_counts_the_fingers` gives 5.0% for one finger and 3.5% for two. |
| 5 | the notes claimed a constant tail sum and even gm | `docs/design.md` (First stage) gives the operating point that `make plan` prints, and `test_operating_point_table` checks that table against a fixed operating point. |
| 6 | MTIN had L = 0.15 um, and the netlist test let any logic length pass | Every transistor length is at least 0.35 um in `chavra/design.py` (case `logic_l.toml`). `tests/test_netlist.py::test_every_instance_has_its_own_size` checks model, W, L and finger count of every instance against its own design entry, and that every entry is used. |
| 7 | the design kept 3 stages where the plan finds 4 | `docs/design.md` (Stage count) gives the reason and the 2.9% that decides it, and `chavra plan --feasible` holds the design's count within `stages.delay_margin` of the least delay. |
| 8 | MNB1 and MNB2 of `load_n` were not a common centroid | `tests/test_layout.py` reads the built GDS and holds every member of every matched group, of the design and of the cases, to its group's centre within 0.001 um in both axes. |
| 9 | T0 was a label without a pin shape | `tests/test_layout.py` checks every port label for a pin of real width on metal of its own net, through a netlist that KLayout extracts from the GDS. |
| 10 | `.ci/run` installed less than the README said | `.ci/run` installs `make`, `patch` and `python3-venv` when they are missing, and stops with a message when an EDA tool or the PDK is missing. KLayout's Python module stays pinned because `tests/test_layout.py` imports it. |
| 11 | R10 was marked built without a measurement | `.ci/run` prints its duration at the end (R10 above). |
| 12 | three locked rows were not listed | `chavra:planner:feasible`, `chavra:size` and `chavra:crossings` were added to `signoff/pending`, each held to what counts as built in `tests/test_pending.py`. `chavra:size` left it when `chavra size` wrote the design file. |
| 13 | style of the notes, of `chavra/layout.py`, of `chavra/tablecheck.py` and of a template comment | reworded |
| 14 | nine survivors of a random draw of mutants | one test each: `test_lookups_take_the_operating_point` (the unit's VDS of 0.3 V), `tests/test_tables.py::test_speed_point_takes_one_row` (the speed-point match), `tests/test_tablecheck.py::test_missing_names_are_counted` (four to six missing names), `test_magic_failure_quotes_the_last_15_lines`, `test_gate_offset_on_the_grid`, `test_row_frame_from_the_rules`, `test_trunk_half_a_pitch_from_its_own_via`, `test_finger_centres_from_the_rules` and `test_one_member_group_is_placed`. Each mutation was applied to a copy of the tree and its test failed there (for the planner, `UNIT_VDS`, which took over the unit's share of `TABLE_VDS`). |

## Review of the trim change (T1 to T5)

A review of the trim raised five findings (T1 to T5).

| # | finding | covered by | state |
|---|---|---|---|
| T1 | the residual budget cannot close while the untrimmed offset drifts | `chavra plan` prints the residual budget term by term (half the largest step, the half sink's and one unit's error at 3 sigma, and the drift aims of `specs/comparator.toml`), and `tests/test_trim.py` and `tests/test_planner.py` hold its terms to hand calculations. Without the drift it leaves 0.021 mV under the `offset_trimmed` limit, and with the aims of 0.1 mV and 0.05 mV it does not close, by 0.129 mV (`docs/design.md`, Trimmed offset). The `offset` bench measures the untrimmed drift of every sample, the `trim` bench the drift of the full-code shift, and the `trimmed` bench the residual at each temperature. | measured, aims not met |
| T2 | the binary carry from 7 to 8 is too coarse | TRIM3 to TRIM0 are decoded into a thermometer code by NMOS pass switches (`chavra/trimcode.py`), so every step adds one unit. `tests/test_trimcode.py` and `tests/test_netlist.py` check for each of the 31 codes that exactly that many units reach the selected side. `make plan` gives 0.077 mV of adjacent-code error at 3 sigma, where binary weighting of the same units would give 0.300 mV, and `chavra plan --feasible` fails when the static part of the budget does not fit the limit, which binary weighting at 3 sigma would not. | built |
| T3 | diode loads starve at the common-mode and code ends | `make check-front` (`chavra check-front`) solves the first stage with ngspice at tt at the seven common modes of the corner rows and at codes 0, -15 and +15, and holds the pair gm at the ends within 5%, the load current over the range within 5% and every diode at full code at or above half its code-zero current. `tests/test_frontcheck.py` runs it on the design, holds each aim just inside and just past it in both orders, and gives it missing and garbled printouts (`tests/cases/frontcheck/`). On the design the gm are 2.6% apart, the load current 4.3% apart and the least diode keeps 83% (`docs/design.md`, First stage). `chavra size` predicts the same three figures for every candidate and rejects those that miss, and `tests/test_size.py` holds its predicted gm and load current for the design to these operating points within 3%. | built |
| T4 | a temperature change inside one run may not take | The `trimmed` bench prints the supply current at 27 C, -20 C, 37 C and 85 C, which stands for the bias current because every branch is mirrored from the reference, and fails the run when any of them is within 0.1% of that at 27 C. `tests/test_bench_trimmed.py` has a behavioural comparator whose supply does not move, and cases just inside and just past 0.1% at each temperature. | built |
| T5 | CAL or TRIM4 floating or mid-rail at power-up | CAL is pulled down by a bias sink and the sign inverter is starved by its own bias devices (`docs/design.md`, Trim). `tests/test_bench_noise_powerup.py` shows an open CAL held at 0 V and a TRIM4 at mid-rail adding 0.05 uA at tt, against more than 0.5 uA without the starving devices. The `powerup` bench ramps the supply with every TRIM pin and CAL tied low and tied to the supply, and gives `started = 1` only when every settled current lies under the `supply_current` limit (cases just inside and just past it in the same test file). `startup/schematic` passes at every corner of the configuration. | built |

### Drift (T1)

The trim budget leaves about 0.1 mV per sample for the untrimmed offset's drift from 27 C to -20 C and 85 C. The `offset` bench measures that drift in every sample of the CI row (`drift_mv`), and `chavra predict` prints each group's predicted drift. Both are over the aim. In the sign-off run of `make test` the largest drift of the 40 samples was 0.65 mV at 0.3 V, 0.64 mV at 0.6 V and 0.60 mV at 0.9 V, 0.77 mV in the 500 of `make mc500` at 0.9 V, and the prediction is 0.12 mV to 0.20 mV as a sigma. The nominal sample of `make hysteresis` drifts by 0.92 mV at ss (taken to 27 C) and 0.9 V, where the NMOS pair leaves saturation. The first-stage sizing did not bring the drift to its aim (`docs/attempts.md`). No row judges the drift of the untrimmed offset. It reaches the `offset_trimmed` row through the code held at -20 C and 85 C, where 32 of the 120 samples of the sign-off run leave the limit (`docs/offset_trimmed.md`, and `comparator:spec:offset_trimmed*`).

## Review of the third landing

The landing of the benches, the offset row, the first-stage sizing and the first part of the trim was read and run again. Each point is listed with what now covers it.

| # | point | covered by | state |
|---|---|---|---|
| 1 | the schematic had no drain or source junction capacitance (D3) | Every transistor carries `ad`, `as`, `pd` and `ps` of its finger as the layout draws it (`chavra.layout.junction`, `docs/design.md`, Junctions). `tests/test_junction.py` extracts `comparator_front` with Magic and holds all 146 fingers, and the total of every net off the rails, to the netlist within 1%, and every one agrees exactly. Halved, missing, swapped and mis-netted values are caught on values in memory, and `tests/test_netlist.py::test_junctions_reach_the_model` shows the kit's model taking the values. The devices outside the front have no layout yet, so no extraction checks them. The `delay`, `dc` and `noise` benches were run again before and after (Measured figures): the 5 mV delay rose by 13% to 33% at the locked corners and now misses there, and supply, gain and noise moved by less than 0.1%. | built, the delay row misses |
| 2 | the `delay` bench moved both inputs about the common mode, while a threshold detector holds one at the reference | The bench adds an INP drive and an INN drive, each with the other input held at the common mode and its own bisected threshold, and `tpd_5mv_ns` takes the worst of the six 5 mV edges (`docs/design.md`, Measured figures). `tests/test_benches.py::test_delay_takes_the_slowest_drive` holds the choice on a behavioural comparator whose delay depends on the common mode, with the INP edge, the INN edge and the symmetric drive slowest in turn, and further cases fail a one-sided threshold more than 1 mV from the symmetric one and a drive whose input does not follow its share. `chavra predict` predicts the same six edges, and `make compare` holds it to the bench within a factor of 1.5. In the sign-off run of `make test` a one-sided edge was the slowest at 49 of the 56 points, and the row misses at locked corners (point 1). | built, the delay row misses |
| 3 | no bench held the input still near the threshold, where a mismatch sample once oscillated rail to rail (D5) | The `offset` and `trimmed` benches find each sample's 10 to 90% span (`span_uv`), hold the input at the threshold and at 0.5 and 2 spans either side in a transient of their own entered from a moving circuit, 250 us a hold in steps of at most 1.25 us, and print `held_still` and `hold_failed`. The `trimmed` bench does so at the code found and at +15 and -15. `make check-hold` (`chavra check-hold`, `tests/test_hold.py`) holds `chavra:bench:hold` in `signoff/pending` to every failing run of the last sign-off run. `tests/test_bench_offset.py` and `tests/test_bench_trimmed.py` have a relaxation loop that must fail, the same loop without positive feedback, which holds still, and cases just inside and just past 120 mV of swing and of end level. In the sign-off run of `make test` every offset sample holds still, and 50 of the 120 trimmed samples oscillate at code -15 with the input at or above the threshold (`docs/design.md`, Holds near the threshold). | built, holds fail at code -15 |
| 4 | unmet stretch figures were not on the list | `signoff/pending` lists `chavra:stretch:delay_spread`, `chavra:stretch:input_noise` and `chavra:stretch:trim_corners`, each with its worst figure and where. `make check-stretch` (`chavra/stretch.py`) reads the last sign-off report in `make test` and fails unless every stretch row that misses or is not measured is listed under its key and none that is met, and `tests/test_stretch.py` has a row just inside and just past its limit, rows met and missed in both orders, and a missing and a garbled report. | built |
| 5 | six survivors of a random draw of 24 mutants | Five are killed by tests whose expected values are worked out in their comments: `tests/test_layout.py::test_members_spread_evenly_along_the_half_row` (the places of a member in the half row), `test_fewer_fingers_alternate_the_row_ends` (the innermost pair first in odd rows), `test_fewer_fingers_take_pairs_from_the_rows_in_turn` (rows visited 0, 2, 1), `tests/test_size.py::test_apply_of_its_own_choice_gives_the_design_file` (the device order of the design file) and `test_a_search_that_finds_a_candidate_exits_0` (the exit status of `chavra size`). Each mutation was applied to a copy of the tree, where its test failed and the other tests of its file passed. The mutant of the row order (`rows - 2`) hung the earlier `test_odd_counts_centred`, because with one row it visits no row at all. The start of the triode-factor fit in `chavra/predict.py` (`math.log(0.1)` for `math.log(0.05)`) is neither equivalent nor killed. The Newton fit can settle in a cycle of two points, so the start decides the knee there. Of 450 curves of the fitted form the fit recovers 300 from 0.05 V and 332 from 0.1 V, and `chavra predict` on the design differs between the two starts by at most 0.13% in delay and 0.055 dB in gain. `tests/test_predict.py::test_triode_fit_recovers_knee_and_sharpness` holds the fit to all 450 curves and stays in as a strict expected failure, a listed miss, until the fit is made robust. | five killed, one listed miss |
| 6 | the documents understated the delay miss, gave no input slew, did not limit the trim to 1.2 V and listed 37 C as failing | the README's port rows, `docs/design.md`, R3 and two reasons in `signoff/pending` | reworded |
