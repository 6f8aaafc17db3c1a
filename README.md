# Chavra

Chavra sizes low-offset continuous-time comparators on the sky130A low-threshold devices at 1.2 V. Its first block is a comparator that sits beside a biopotential front end to detect spikes and lead-off. The comparator is a chain of differential preamplifier stages followed by a current-limited rail-to-rail output stage. The first stage (`comparator_front`) has a PMOS and an NMOS input pair summed in folded loads, with a tail-current switch that hands the current from one pair to the other over the input common mode, and a sign-magnitude trim of 15 unit current sinks with a half-unit sink for calibration. A constant-gm beta multiplier on `res_high_po` biases every stage.

The chosen sizes live in `design/comparator.toml`. The schematic netlist is rendered from it by `templates/comparator.spice.j2`, and the layout by a Magic script that the tool writes from the same file.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.2 V nominal (1.08 V to 1.32 V). The offset rows and the trim hold at 1.2 V. At 1.08 V near 0.9 V common mode the first stage loses its gain, and neither a code found at 1.2 V nor a search made at 1.08 V brings the offset within 0.5 mV there |
| VSS | ground | substrate and guard rings |
| INP, INN | input | common mode 0.3 V to 0.9 V, slew at most 0.1 V/us (First stage in `docs/design.md` names the one crossing where that is not enough) |
| OUT | output | high when INP exceeds INN by more than the offset |
| TRIM4 to TRIM0 | input | static trim code, TRIM4 the sign (high raises the threshold) and TRIM3 to TRIM0 the magnitude, thermometer-decoded inside |
| CAL | input | high during the trim search, moves the threshold by half a trim step against the trim, weak pull-down |

## Set-up and use

Two commands do all the set-up on a fresh machine and run the work:

    make          # tables, plan, netlist, benches, layout and the whole sign-off of the embedded default design
    make test     # the same build, the unit tests, the planner, sizing and table checks, the whole sign-off
                  # and the comparison of the predicted gain and delay with its figures

Both first install the Python packages of `requirements.txt` and the package itself into `.venv` in the checkout, so a fresh machine needs only `python3` and the tools below. After a change to `requirements.txt`, run `make setup`. `.ci/run` does what CI does. It installs the Debian packages that the build uses when they are missing (`make`, `patch` and `python3-venv`), stops with a message when an EDA tool of the table below or the PDK is missing, calls `make setup` and `make test`, and prints `signoff/pending` and its own duration at the end.

| command | what it writes |
|---|---|
| `chavra netlist [design]` | `build/netlist/comparator.spice`, the schematic netlist |
| `chavra benches [design] [--limits]` | `build/bench/dc.spice`, `delay.spice`, `noise.spice`, `powerup.spice`, `offset.spice`, `trim.spice` and `trimmed.spice`, the testbenches that `signoff run` simulates (the `powerup` bench holds the supply to the `supply_current` limit of the limits file) |
| `chavra layout [design]` | `build/layout/comparator_front.gds`, the Magic layout of the front |
| `chavra tables [--output data/gmid] [--jobs 2]` | one gm/ID table per corner and device (`tt_nfet_01v8_lvt.tsv.gz` and so on), swept by ngspice at the finger widths of the design file, with the runs under `build/gmid/runs/` |
| `chavra check-tables [--folder data/gmid]` | the runs under `build/tablecheck/`, and one line each for the bias-point, other-column, weak-inversion and mismatch checks of the gm/ID tables, exiting 1 when one fails |
| `chavra plan [specs] [--check] [--feasible] [--steps FILE]` | the operating-point run under `build/plan/`, and it prints the cascade delays beside Table 2.3 of Koullias, Analog Comparator Design and Testing Techniques in a Linear Array Fabricated Using a Complementary Bipolar Technology, the stage count of least delay, the error budget, the first-stage operating point, the trim plan and the residual budget of the trimmed offset. With `--check` it exits 1 when the cascade misses Table 2.3, and with `--feasible` when the design's stage count or trim plan misses its aims or the static part of the residual budget does not fit the `offset_trimmed` limit. `--steps` writes the predicted trim step at each end of the range for `chavra compare`, and fails when the plan is not feasible |

| `chavra size [specs] [--design] [--output build/size/comparator.toml] [--jobs 2] [-v]` | the first-stage search of `specs/comparator.toml` (section `size`) on the gm/ID tables, started from the design file and never written over it: each group's share of the predicted offset, the pair gm, load current, supply, delay and the area estimate of each subcircuit against its aims, and the design file of the candidate chosen. `make check-size` holds `design/comparator.toml` equal to its output |
| `chavra check-front [specs] [--design]` | the run under `build/frontcheck/`: ngspice operating points of the first stage at tt, at the seven common modes and at trim codes 0 and plus and minus full code, with the first stage balanced, held to the pair gm, load current and diode-current aims of the sizing; exits 1 when one misses |
| `chavra predict [--design] [--limits] [--tables data/gmid] [--output]` | `build/predict/comparator.tsv`, the DC gain and the 5 mV delay predicted from the sizes and the gm/ID tables at every locked corner and common mode |
| `chavra compare [--predictions] [--report] [--values] [--unpredicted CORNER] [--steps FILE]` | one line per figure with its worst ratio to the last sign-off run's figure, the trim plan's step (`chavra plan --steps`) against the `trim_step` row where the plan predicts it, exiting 1 when any point is off by more than a factor of 1.5 or an input is missing or garbled (`make compare`) |
| `chavra check-hold [--report] [--limits] [--pending]` | one line each for the `offset` and `trimmed` runs of the last sign-off run and for every run and code that does not hold still, exiting 1 when a run lacks `held_still` or prints a garbled value, when `signoff/pending` lists `chavra:bench:hold` while every run holds still, or when it does not list it with every failing run and code named in its reason (`make check-hold`) |

`make crossings` runs the `dc` and `powerup` benches at the corners that the specification's ranges allow and the locked corners do not combine (`signoff/crossings.toml`). It is not part of CI, and its figures are in `docs/design.md`. `make hysteresis` runs the `offset` bench without mismatch at every locked corner, taken to 27 C where the corner is at another temperature (`signoff/hysteresis.toml`), and `make mc500` runs it on 500 samples and writes `docs/offset_mc500.md`. Neither is part of CI. `make trimmed-report` reads the `trimmed` runs of the last sign-off and writes `docs/offset_trimmed.md`, the residual of every sample at each temperature.

`make test` ends with `make check-stretch`, which reads the last sign-off report and fails unless every stretch row that misses or is not measured stands in `signoff/pending` under its `chavra:stretch:` key, and none that is met. `make check-hold` follows it. The `offset` and `trimmed` benches hold the input still near the threshold in every Monte Carlo sample, and the row `chavra:bench:hold` must name each run that fails, as `offset tt_icm_0.3_sample_7` or `trimmed tt_icm_0.6_sample_1-5,9 code -15` (a star stands for every sample of that common mode).

A design file with a missing key, a garbled value, an unknown device or a transistor length under 0.35 um (the shortest length of the gm/ID tables) stops the command with a message that names the file, the key and the reason, and nothing is written.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, the specification rows, the lock) |
| ngspice 45 | every simulation |
| Magic 8.3 and Netgen | layout generation, extraction and LVS (run by `signoff`) |
| KLayout | the kit's DRC deck (run by `signoff`) |
| sky130A in `$PDK_ROOT` | models, device generators and rules |
| Python 3.11 | the `chavra` package, with Jinja2, NumPy and SciPy, and for the tests pytest with pytest-xdist, which runs one worker a core, and KLayout's Python module, which reads the built GDS |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed items that are all on `signoff/pending`, and every one of them is still open. The pending list is printed at the end of every CI run.

## Repository

| path | contents |
|---|---|
| `chavra/` | the Python package |
| `templates/` | Jinja2 templates of the netlist, the testbenches and the gm/ID sweep |
| `data/gmid/` | the generated gm/ID tables, committed and held equal to a fresh `chavra tables` by `[[rebuilt]]` |
| `specs/` | the application conditions (full-scale range, trim bits, expected offset) |
| `design/` | the chosen sizes |
| `signoff/` | sign-off configuration, the copied locked limits, the pending list |
| `docs/` | design notes and the review table |
| `tests/` | `cases/` (inputs the project writes), `fixtures/` (files from elsewhere), `faults/` (deliberate test bugs) |
