# Design notes

## Signal path

The comparator is three preamplifier stages and an output stage. Every size named below is a key of `design/comparator.toml`, from which `templates/comparator.spice.j2` renders the schematic netlist and `chavra layout` draws the first stage. Each stage hands on a differential signal whose common mode sits one NMOS VGS above VSS (about 0.3 V to 0.4 V), so every stage after the first has a PMOS input pair.

| subcircuit | what it contains |
|---|---|
| `comparator_bias` | weak-inversion beta multiplier with its start-up chain and kick, and the reference diodes for VBN, VTRIM and VSW |
| `comparator_tail` | the 1.2 uA PMOS tail of the first stage, the tail-current switch and the NMOS tail mirror |
| `comparator_front` | both input pairs, their folded loads and the 15 trim sinks (laid out) |
| `comparator_trim` | the bit switches and the sign steering of the trim current |
| `comparator_stage` | a gain stage, instantiated for stages 2 to n |
| `comparator_clamp` | back-to-back NMOS diodes across the outputs of every preamplifier stage |
| `comparator_output` | differential to single-ended stage, common-source stage and current-starved inverter |

### First stage

The PMOS pair (MP1, MP2) drains straight into the NMOS diode loads (MND1, MND2). The NMOS pair (MN1, MN2) drains into PMOS diodes (MPD1, MPD2), which are mirrored crosswise onto the same load nodes by MPM1 and MPM2. INP rising therefore pulls OUTN down through MP1 and pushes OUTP up through MN1, MPD1 and MPM2, so both pairs add with the same sign. The bleeds MNB1 and MNB2 take a fixed current away from the diodes, and the stage gain is the gm of the two input devices of one side over the gm of its diode.

The tail switch MPS steers the tail current from TP into the NMOS diode MNTD whenever TP rises more than one PMOS VSG above VSW, and MNT mirrors it into the NMOS tail at TN. VSW comes from a replica of one input NMOS finger stacked on a narrow foot device, so it follows the NMOS pair's VGS and its tail headroom over the corners.

The switch does not hold the sum of the two tails, and the first sizing does not even out the pairs. `make plan` prints the operating point of the netlist at tt with the inputs tied:

| common mode | PMOS tail | NMOS tail | MND1 current | MP1 + MN1 gm | MND1 gm | gain |
|---|---|---|---|---|---|---|
| 0.3 V | 1207 nA | 6 nA | 348 nA | 11.33 uS | 6.30 uS | 1.80 |
| 0.6 V | 271 nA | 650 nA | 215 nA | 11.39 uS | 4.30 uS | 2.65 |
| 0.9 V | 0 nA | 934 nA | 223 nA | 12.24 uS | 4.44 uS | 2.75 |

The NMOS tail is the switched current scaled by MNT to MNTD, 4 to 5, so the total falls from 1.21 uA to 0.92 uA once the NMOS pair takes over. The ratio was meant to even out the gm of the two pairs, but the NMOS pair still ends 9% above the PMOS pair. The bleeds hold 258 nA at every common mode, so the diode current follows the total and falls by 38% from 0.3 V to 0.6 V, and the gain rises by about 1.5 times over the range. Holding the load current and matching the pair gm is part of the first-stage sizing for offset, which is still open (`comparator:spec:offset_untrimmed*` in `signoff/pending`).

The pair sources sit well off their bulks. At 0.3 V the PMOS source is 0.41 V below VDD, and at 0.9 V the NMOS source is 0.44 V above VSS. The planner therefore looks every pair up at the VDS and VSB of this operating point, and `tests/test_planner.py` holds the table's gm at that bias to within 2% of the gm that ngspice gives.

### Stage count

At a fixed total current and the 66 dB of `dc_gain`, the solved cascade of `chavra plan` gives the least delay at four stages (98.2 tau against 101.0 tau at three). We keep three. A fourth stage saves 2.9% of the chain delay, while it adds a gain stage with its own pair offset, its share of the gain-stage current and its area. The specification conditions allow the design a stage count within 5% of the least delay (`stages.delay_margin` in `specs/comparator.toml`), and `chavra plan --feasible` fails when the design's count is outside it. Note that the thesis model spreads the whole gain over identical stages, while in this design the output stage provides most of the gain. The delay bench shows where the time goes (next section), and it is not in the count of stages.

### Trim

TRIM3 to TRIM0 switch 8, 4, 2 and 1 unit sinks (MT) onto one node, and TRIM4 steers that node onto OUTP (TRIM4 high, threshold raised) or OUTN. The units mirror the reference diode MBNT, which is 8 fingers of the same unit and is not part of the array.

The input-referred step is the unit current over the first-stage gm. The multiplier holds the first-stage gm flat by raising its current with temperature. A sink that mirrored the multiplier alone would therefore give a step that rises with temperature, while the threshold mismatch it cancels does not, and a code found at 27 C would no longer hold at 85 C. MBNT therefore takes two currents. MBPT mirrors a share of the multiplier current, and MBPU mirrors VGS(MBNC) over RC, which falls with temperature. MBPC feeds MBNC from the multiplier, and MBNF closes the loop that holds VGS(MBNC) across RC. The two shares are sized so that the step follows the first-stage gm.

### Gain stages and clamps

Each gain stage is a PMOS pair on a tail of 24 fingers from VBP, loaded by NMOS diodes (MSD) with bleeds (MSB) on VBN. The gain of a stage is the pair's gm over the diode's gm, so it rises as the bleed takes more of the side current. The bleed also sets how fast the stage recovers, and that matters more here.

The delay bench starts from 100 mV on the far side of the threshold, so every stage starts clipped. In a stage with a bleed, the side that gets no pair current does not stop at a lower level. The bleed pulls it down towards VSS, while the other side stays near 0.55 V. After the input steps 5 mV past the threshold, the next stage sees an input only slightly past balance, so its collapsed side charges at about the diode current at balance, which is the small current that gives the gain. We made two changes:

- MSB went from 8 to 4 fingers. The diode current at balance roughly doubles, and each gain stage gives up about 5 dB.
- A clamp (`comparator_clamp`, two NMOS diodes MCL of 2.5 um by 0.5 um) sits across the outputs of every preamplifier stage. It holds the collapsed side within one NMOS VGS of the other side, and it is off at balance.

With the earlier sizes (8 bleed fingers, no clamps) the `delay` bench gave 417 ns at ss_rhigh and 0.45 V, and now it gives 250 ns there. The bench also prints when each stage output crosses balance. At that point the first stage crosses 143 ns after the input, the second 159 ns, the third 176 ns and OUT 250 ns, so the first stage now takes most of the time. The gain fell by about 10 dB, to 90.3 dB at worst on the locked corners.

The first stage keeps its bleed (MNB, 5 fingers), because its gain divides the offset of every later stage.

### Start-up

A beta multiplier also has a state with no current. The start-up chain (MBS1 and MBS2, two NMOS diodes from VBP to NA) conducts while the reference is off and VBP sits near VDD. At ss, -20 C and 1.08 V, two NMOS thresholds no longer fit under the supply, and the reference stayed at about 1 nA after both supply ramps. Widening the chain does not help, because in the running state at ff_rlow, where the thresholds are lowest, the chain sees almost as much voltage as it has to start from at ss, -20 C. With the chain at 4 um by 0.5 um the reference still did not start at ss, -20 C, and the supply at ff_rlow rose from 11.0 uA to 14.3 uA.

MBK (16 fingers of 5 um by 4 um, an NMOS capacitor from VBP to VSS) therefore holds VBP down while the supply ramps, so that the PMOS mirror feeds the loop until it regenerates. With 8 fingers the reference did not start at ss, -20 C, with 10 it did, and 16 are drawn for margin. It adds nothing to a DC operating point, so the chain stays for the benches that start from one. Note that a supply ramp much slower than the 100 us of the `powerup` bench leaves only the chain, which does not start the reference at ss, -20 C. That corner is now part of `signoff/comparator.toml` (`ss_cold`), so every row is judged there (see Crossings).

### Output stage

The last preamplifier stage drives a PMOS pair with an NMOS mirror load, which makes the signal single-ended. A common-source stage with a current-source load follows, and then an inverter starved from both rails by devices on VBP and VBNO, which holds the crowbar current of a mid-rail input to its starving current.

VBNO is a line of its own (MBPNO and MBNNO, copies of MBPN and MBNN). With the inverter's starving device on the shared VBN, OUT switching moved the first-stage bleeds. In a transient run outside the repository, with the input held just above the threshold, one mismatch sample then oscillated rail to rail, and with VBNO the same sample held still. The slow ramp of the `offset` bench does not show this, and no bench of the repository repeats it yet.

## Layout of the front

`chavra layout` reads the sizes and the matched groups from the design file and the connectivity from the rendered netlist, and writes a Magic script that draws every finger with the kit's device generator. Each matched group is a two-dimensional common centroid (ABBA over BAAB for a pair) with dummy fingers at both ends of every row. A member with fewer fingers than its partner leaves dummies in the sites it does not use, so a design with one input device halved still places. The trim array holds the 15 units with bits interleaved about the centre. The PMOS devices sit in an n-well ring tied to VDD, the NMOS devices in a p+ ring tied to VSS, and a p+ ring tied to VSS surrounds the whole cell.

The interleaved grid cannot centre every group. A member with an odd finger count needs a site on the group's axis, which a row of paired sites does not have. The bleeds MNB1 and MNB2 of `load_n` (5 fingers each) were off the group centre on the first layout for that reason. Where the interleaved grid does not centre a group, the generator moves the fewest fingers to sites that do (an integer program in SciPy), and failing that it searches for the narrowest grid that centres exactly, both searches limited by count. Every row of a band is drawn at one pitch, so that a centroid in y depends on the row counts alone. `tests/test_layout.py` reads the gate boxes of the built GDS and holds each member's centroid to its group's centre within 0.001 um in both axes, for the design and for the cases with one member halved. One case cannot be exact (members of 5 and 5 fingers in two rows, which no row can share evenly), and it is held to its least offset of 0.1 slot and 0.1 row.

Every port label covers its whole wire, so Magic writes it as a pin of real width, and the test checks that each pin lies on metal of its own net.

## Device data and plan

`chavra tables` sweeps each low-threshold device at every finger width of the design file, at each corner of the locked limits, and writes one table per corner and device to `data/gmid/`. The grid is L of 0.35, 0.5, 1, 2, 4 and 8 um, VDS of 0.05, 0.2, 0.5 and 1.32 V, and VSB of 0, 0.3 and 0.6 V for both types (for the PMOS, the well above the source). VGS runs in 50 mV steps from 0 to 1.1 V, where the pairs and loads are biased, and in 100 mV steps above and below. The grid reaches -0.2 V for the NMOS and -0.5 V for the PMOS, because gm/ID in deep weak inversion levels off towards its limit only there, at ff_rlow for the PMOS. The lookup is linear in log L and a monotone cubic along the other axes, because a straight line between 50 mV steps of VGS missed a separate run of the same device by 2.3% in moderate inversion. Each table header states how the corner compares with tt. At L = 2 um and VGS = 0.45 V, `sf` gives the NMOS 1.86 times and the PMOS 0.076 times the tt current, and `fs` the reverse direction, which is the opposite of the comment in the kit library. The 14 tables hold 4.75 MB.

`chavra check-tables` holds the tables to separate ngspice runs and to the bounds below. The figures are from `make check-tables`, which `make test` repeats on every landing.

| check | limit | result |
|---|---|---|
| ID and gm of a separate one-device run, tt, W 2.5 and 5 um, L 2 um, at a grid point and in the middle of a grid cell | 1% | worst 0.82% (NMOS gm, VGS 0.425 V, VDS 0.35 V, VSB 0.15 V), PMOS at the same point 0.53% |
| gm/gds, fT, the four capacitances, VT and both noise densities of a separate run at one grid point (tt, VGS 0.4 V, VDS 0.5 V), with the capacitances from AC terminal currents at 1 MHz, gds from a central difference and the noise from the total drain noise at 1 Hz and 100 MHz | 2% | worst 0.03% (PMOS cgs) |
| weak-inversion slope factor n from the peak gm/ID, input-pair sizes, every table | 1.2 to 1.7 | 1.208 (ff NMOS) to 1.409 (ff_rlow PMOS) |
| sigma of the VGS difference of 200 pairs at fixed current, seed 4093, against sqrt(2) A_VT over the root of the area | 25% | NMOS 1.221 mV against 1.220 mV, PMOS 1.572 mV against 1.722 mV |

In deep weak inversion gm/ID approaches 1/(n kT/q) and does not turn down in these models, so the peak of the input-pair curves sits at the lowest VGS of the grid. The check accepts a peak there only where gm/ID rises by no more than 0.2% over the last step, and fails a peak at the top of the grid. Nine of the other sizes, which are printed and not judged, have not levelled off by the lowest VGS.

The PMOS pair falls 8.7% short of its prediction because the kit shifts the PMOS threshold through `delvto`, which moves VSG at a fixed current by only 0.90 of the shift. An offset prediction from the coefficient alone will therefore read high for the PMOS pair.

`chavra plan` applies the method of the thesis (Koullias, Analog Comparator Design and Testing Techniques in a Linear Array Fabricated Using a Complementary Bipolar Technology, sections 2.1 to 2.2 and 4.2.4) to the locked limits and to `specs/comparator.toml`. `make plan` gives the following for the design.

| part | result |
|---|---|
| cascade | the solved half-swing delays match Table 2.3 within 0.001 for n = 1 to 10 (0.6931 at n = 1) |
| stages | for the 66 dB of `dc_gain` (A = 1995), the least delay at fixed total current is at 4 stages (98.17 tau against 100.99 at 3), beside ln(A)/2 = 3.80. The design's 3 stages lie 2.9% over the least, inside the 5% margin. |
| budget | a half window of 1154 uV, which is 8.0 bits over a full scale of 0.6 V |
| trim | not feasible. The first-stage gm at the operating point is 11.29 uS at 0.3 V and 12.28 uS at 0.9 V, and a range of 13.48 mV (4 sigma of the expected offset in `specs/comparator.toml`) needs a unit of at least 11.03 nA, while a step of 0.8 mV allows at most 9.03 nA. |

The trim plan cannot close until the untrimmed sigma falls to about 2.25 mV, where the 9 mV aim of the range takes over from 4 sigma, and the pair gm must also agree within the 1.33 that the two aims then allow. The PMOS pair runs at a gm/ID of 18.7 against 27.5 at its plateau, so widening it would raise its gm at the same current.

## Measured figures

The benches are templates in `templates/bench_*.spice.j2`, which `chavra benches` renders into `build/bench/` for `signoff run`. Each does all its measurements in one ngspice run and fails the run (`quit 1`) when it cannot find the threshold, when OUT misses a crossing or a rail, or when a bias point is off. The figures below come from the whole `signoff run signoff/comparator.toml` that `make test` repeats on every landing (`build/signoff/comparator/spec/table.md` and `values.csv`), on the schematic at code zero. The columns give the worst value of each corner over the common modes of the row.

| corner | supply (uA) | gain (dB) | delay at 5 mV (ns) | spread (ns) | noise (uVrms) | started |
|---|---|---|---|---|---|---|
| tt | 7.1 | 97.6 | 255 | 179 | 36.0 | 1 |
| ss | 7.5 | 98.7 | 244 | 163 | 40.3 | 1 |
| ff | 6.5 | 96.8 | 274 | 188 | 33.3 | 1 |
| sf | 6.5 | 101.5 | 273 | 190 | 36.8 | 1 |
| fs | 7.7 | 90.3 | 251 | 165 | 36.8 | 1 |
| ss_rhigh | 6.7 | 97.8 | 265 | 181 | 42.4 | 1 |
| ff_rlow | 11.1 | 92.3 | 157 | 104 | 34.6 | 1 |
| ss_cold | 3.9 | 69.7 | 955 | 835 | 111.7 | 1 |
| limit | at most 12 | at least 66 | at most 500 | at most 200 (stretch) | at most 150 (stretch) | 1 |

Every row passes on the schematic at the seven locked corners. The supply is largest at ff_rlow and 0.9 V (11.12 uA), where the bias current is highest. The delay leaves 45% of its limit for the wiring that extraction will add at the locked corners.

The project's own corner `ss_cold` misses the delay, worst at 0.55 V (955 ns). With 1.08 V at -20 C the PMOS tail runs out of headroom before the tail switch has handed its current to the NMOS pair. The pair current then falls below what the bleeds take, the first-stage diodes are left with almost no current, and the stage recovers from clipping at almost no current. Above 0.55 V the same shortage shows in the `dc` bench as a threshold of 2.9 mV at 0.6 V and 6.6 mV at 0.75 V, and a gain of 69.7 dB. Moving the handover and holding the load current of the first stage is part of the first-stage sizing for offset, and `comparator:spec:delay_5mv*` stays in `signoff/pending` until then.

The `noise` bench biases the comparator where the last preamplifier stage is balanced, and it refers the noise at that stage's output to the input. It checks its own bias point: the gain of the noise analysis, an `.ac` gain and the incremental DC gain of two operating points must agree within 15%, or the run fails. They agreed within 0.02 dB in every run.

## Untrimmed offset

The `offset` bench finds the threshold by bisection at 27 C, then ramps the input up and back down by 0.5 mV about it at 5 mV/s and takes both crossings of OUT (a run fails when either is missing). It prints the midpoint (`vos_mv`), the hysteresis, and the largest change of the bisected threshold at -20 C and 85 C (`drift_mv`), with the supply current at each temperature to show that the change took. Part of the response settles in milliseconds, so the ramp is slow. On the nominal sample (`signoff sim signoff/comparator.toml offset --schematic --samples 0 --corner tt --at icm=0.3,0.6,0.9`) both crossings lay within 0.4 uV of the bisected threshold, at 0.148 mV, 0.100 mV and 0.097 mV offset.

The row runs 40 mismatch samples at 0.3, 0.6 and 0.9 V in every CI run, and it misses. In the sign-off run of `make test`:

| common mode | mean | sigma | mean - 3 sigma | mean + 3 sigma | predicted sigma |
|---|---|---|---|---|---|
| 0.3 V | -0.63 mV | 4.57 mV | -14.35 mV | 13.08 mV | 4.57 mV |
| 0.6 V | 0.13 mV | 3.60 mV | -10.67 mV | 10.93 mV | 3.87 mV |
| 0.9 V | 0.31 mV | 3.89 mV | -11.35 mV | 11.98 mV | 4.22 mV |

`make mc500` repeats the bench on 500 samples outside CI and writes `docs/offset_mc500.md` (sigma 4.68, 4.01 and 4.38 mV, largest drift 1.21 mV at 0.3 V).

`chavra predict` also gives the offset sigma of every group. At the threshold point that it solves, it linearizes the circuit with OUT held at VDD/2 and finds how far the threshold moves for a gate shift of each transistor and a relative change of each resistor. Each device's shift has the kit's coefficient over the root of its gate area, so a pair's sqrt(2) comes out of the sum. The kit applies the mismatch as a threshold shift, and at fixed current VSG moves by only about 0.90 of it for the PMOS (0.85 at 2 uA, lower at the smallest sizes) and 0.99 for the NMOS, so those factors are applied. `make compare` holds the predicted sigma to the Monte Carlo within a factor of 1.5, and the worst ratio is 1.09 at 0.9 V.

| group (predicted sigma, mV) | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| input pairs (NMOS, PMOS) | 0.01, 1.54 | 0.91, 0.38 | 1.21, 0.00 |
| PMOS diodes and crosswise mirrors | 0.03 | 2.30 | 2.90 |
| NMOS diodes and bleeds | 1.59 | 1.16 | 1.11 |
| stage 2 pair, loads | 2.81, 1.26 | 1.91, 0.85 | 1.83, 0.82 |
| stage 3 pair, loads | 1.63, 0.73 | 1.11, 0.50 | 1.06, 0.48 |
| output stage | 1.82 | 1.24 | 1.18 |
| total | 4.57 | 3.87 | 4.22 |

The first stage gains only about 1.8 at 0.3 V and 2.75 at 0.9 V (`make plan`), so the input pairs carry 6% to 11% of the predicted variance, and the later stages and the PMOS mirrors of the first stage dominate. That is what the first-stage resizing must change.

Each group's drift is predicted as the sigma of one sample's change, from the change of its sensitivity with temperature. The committed tables hold tt at 27 C only, so the slope is taken from ff at -20 C and ff_rlow at 85 C and applied at tt. It gives 0.13 to 0.29 mV at -20 C and 0.16 to 0.36 mV at 85 C, and it reads up to two times low in the cold at 0.9 V against the 40 samples of the sign-off run (0.25 mV sigma there). Either way the untrimmed drift is well above the 0.1 mV per sample that the trim budget aims at (T1 in `docs/review.md`).

## Predicted gain and delay

`chavra predict` predicts the DC gain and the 5 mV delay at every locked corner and common mode from the design file and the gm/ID tables, and `chavra compare` holds each prediction to the figure of the last sign-off run within a factor of 1.5 (gain compared in V/V). `make test` runs both after the sign-off. The prediction solves the rendered netlist itself, with each transistor's current, conductances and charges taken from the tables. Between grid points the current follows the tables' own gm/ID and gds/ID, and in VDS a triode shape fitted to the 0.05 V and 0.2 V points is taken out first, because the 10% point of the gain sits where the output inverter's devices have only 5 mV to 130 mV across them. The drain and source share the channel charge 40 to 60, as the kit's models do. The resistor is not in the tables, so its value at each corner comes from the kit's model files (`res_high_po` with its corner parameters), checked against the expressions the code repeats.

The gain is found as the `dc` bench finds it, from the threshold and the 10% and 90% points of OUT. The delay is a transient of the bench's own event, from the operating point 100 mV on the far side through the 1 ns step to 5 mV beyond the threshold, with 20 fF on OUT, both edges. Every stage therefore starts clipped and slews before it is linear, which a linear cascade started from balance would not see (R7). In `make test` the worst ratios were 1.16 for the gain (93.9 dB predicted against 95.2 dB at ff_rlow and 0.6 V) and 1.035 for the delay (197.9 ns against 191.2 ns at ff and 0.3 V). The project corner `ss_cold` has no tables, so `make compare` lists its points as not compared.

## Crossings

`make crossings` runs the `dc` and `powerup` benches on the schematic at the corners that the specification's ranges allow but the locked corners do not combine (`signoff/crossings.toml`). It is not part of CI. The figures are from `make crossings` on the present design. The reference first failed to start at ss_cold (see Start-up), and that corner was added to `signoff/comparator.toml` when it was mended.

| corner | process | supply, temperature | resistors, capacitors | supply current (uA) | gain (dB) | started |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V, -20 C | typical | 3.9 | 69.7 | 1 |
| ff_hot_low | ff | 1.08 V, 85 C | typical | 8.6 | 85.9 | 1 |
| sf_hot_low | sf | 1.08 V, 85 C | typical | 7.4 | 98.3 | 1 |
| fs_hot_low | fs | 1.08 V, 85 C | typical | 9.4 | 78.0 | 1 |
| sf_cold_high | sf | 1.32 V, -20 C | typical | 5.8 | 103.3 | 1 |
| fs_cold_high | fs | 1.32 V, -20 C | typical | 6.8 | 95.3 | 1 |
| ss_rlow | ss | 1.08 V, 85 C | low | 8.6 | 99.8 | 1 |
| ff_rhigh | ff | 1.32 V, -20 C | high | 5.7 | 95.9 | 1 |

Every crossing meets the supply, gain and start-up rows. The gain is lowest at ss_cold (69.7 dB at 0.75 V) and at fs with 1.08 V and 85 C (78.0 dB at 0.3 V).
