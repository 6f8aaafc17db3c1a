# Review findings and where they are handled

The plan was checked against ten findings (R1 to R10) before the first cell was drawn. The table names, for each, the test or sign-off run that shows it handled, or the part of the work where it will be handled and the pending row that keeps it open until then.

| # | finding | handled by | state |
|---|---|---|---|
| R1 | trim search truncates | The trim planner (`chavra/trim.py`, `tests/test_planner.py`) aims at a step of at most 0.8 mV and a range of at least 9 mV and the predicted \|mean\| plus 4 sigma, counts the unit mismatch at the carry from 7 to 8, and says when no unit current meets both aims. `chavra plan` in `make test` prints it for the design. The search itself belongs to the `trimmed` bench, not built, and the rule that it decides every code from the comparator's own decisions is in the row `comparator:spec:offset_trimmed*` (second review, case 2). | partly built |
| R2 | supply current over budget at hot, low-resistance corners | The bias resistor is `res_high_po` (`design/comparator.toml`, checked by `tests/test_netlist.py::test_bias_resistor`). The corners `ss_rhigh` and `ff_rlow` come from the locked limits, so every `signoff run` judges them. The `dc` bench is not built (`comparator:spec:supply_current*`). | partly built |
| R3 | pair handover between the common-mode test points | The locked rows are judged at 0.45, 0.5 and 0.55 V. The tail switch takes its reference from a replica of the NMOS pair (`comparator_bias`). The benches that judge it are not built (`comparator:spec:dc_gain*`, `comparator:spec:delay_5mv*`). | partly built |
| R4 | wildcard pending rows hide regressions | Every `signoff run` compares `signoff/pending` with the lock and fails on a row under which nothing fails. The `drc`, `lvs` and `pex` rows were removed when `comparator_front` passed them. `tests/test_pending.py` holds each `chavra:` row to the part it names. | built |
| R5 | power-up never simulated | The `startup` row on the `powerup` bench, not built (`comparator:spec:startup*`). | not built |
| R6 | supply and noise benches miss the threshold | The `dc` bench (bisection, then a sweep finer than the output transition) and the `noise` bench, not built (`comparator:spec:supply_current*`, `chavra:bench:noise`). | not built |
| R7 | delay prediction and delay bench measure different events | The delay prediction (`chavra:predict:delay`), not built. | not built |
| R8 | planted faults may never reach the simulated netlist | The layout generator places matched groups whose members differ in finger count or width and fills the gap with dummies (`tests/test_layout.py`, cases in `tests/cases/layout/`). `chavra size`, the faults and their builds are not built (`chavra:faults:*`). | partly built |
| R9 | offset-sigma prediction has no data | The gm/ID tables (`data/gmid/`, rebuilt and held equal by `[[rebuilt]]`) carry the kit's threshold mismatch coefficient, 5.456 mV um for the NMOS and 10.89 mV um for the PMOS, read from `sw_mm_vth0` in the library section of each corner. `chavra check-tables` in `make test` runs 200 pairs of each input-pair size with seed 4093 and holds the sigma of their VGS difference at fixed current within 25% of the coefficient's prediction. The offset-sigma prediction itself is not built (`chavra:predict:offset_sigma`). | partly built |
| R10 | CI time on two cores | `.ci/run` on a fresh clone pinned to two cores, timed at each landing. | built |

## Second review

A second reading of the plan raised three cases. Each is kept below with what was run and what follows for the design.

| case | finding | state |
|---|---|---|
| 1 | The trim sinks mirror the constant-gm bias, whose current rises with absolute temperature, while the first-stage gm is held flat. A code found at 27 C therefore shifts the offset at other temperatures, and the trimmed row cannot see it because it searches and measures at one temperature. A schematic run with the full code held gave a shift that moved by 0.68 mV between -20 C and 85 C. The trim reference now also takes a current that falls with temperature (`docs/design.md`, Trim), and the same run gives 0.30 mV. The bench that holds the code found at 27 C is not built, and its rule is in the row `comparator:spec:offset_trimmed*`. | fixed in the circuit, bench not built |
| 2 | A search that sees only the comparator's decisions with the inputs tied stops on the last code before the decision flips, so it truncates. Measuring the found code and the next by ramp picks the nearer one, which an on-chip calibration cannot do. A half-step sink that opposes the trim during the magnitude search turns truncation into rounding. It needs a calibration input that the plan's port list does not have, so neither the sink nor the bench is built, and the rule is in the row `comparator:spec:offset_trimmed*`. | not built |
| 3 | A latching stage gives hysteresis that the midpoint of the two ramp crossings averages out, so a trimmed sample whose rising threshold is 0.75 mV still reads 0.4 mV. The gain stages of the first sizing have diode loads with a bleed and no cross-coupled pair, so they do not latch, but the trimmed bench must still take the crossing farther from zero and fail when a ramp misses either crossing. That rule is in the row `comparator:spec:offset_trimmed*`. | not built |
