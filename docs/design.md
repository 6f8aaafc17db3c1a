# Design notes

## Signal path

The comparator is three preamplifier stages and an output stage. Every size named below is a key of `design/comparator.toml`, from which `templates/comparator.spice.j2` renders the schematic netlist and `chavra layout` draws the first stage. Each stage hands on a differential signal whose common mode sits one NMOS VGS above VSS (about 0.3 V to 0.4 V), so every stage after the first has a PMOS input pair.

| subcircuit | what it contains |
|---|---|
| `comparator_bias` | weak-inversion beta multiplier with its start-up chain and kick, and the reference diodes for VBN, VTRIM and VSW |
| `comparator_tail` | the 1.2 uA PMOS tail of the first stage, the tail-current switch and the NMOS tail mirror |
| `comparator_front` | both input pairs, their folded loads with the cross-coupled pair, the 15 trim units and the half sink (laid out) |
| `comparator_trim` | the pass networks that decode the trim code, the sign steering, the CAL switch and pull-down, and the starved sign inverter |
| `comparator_stage` | a gain stage, instantiated for stages 2 to n |
| `comparator_clamp` | back-to-back NMOS diodes across the outputs of every preamplifier stage |
| `comparator_output` | differential to single-ended stage, common-source stage and current-starved inverter |

### First stage

The PMOS pair (MP1, MP2) drains straight into the load nodes OUTN and OUTP. The NMOS pair (MN1, MN2) drains into PMOS diodes (MPD1, MPD2), which are mirrored crosswise onto the same nodes by MPM1 and MPM2. INP rising therefore pulls OUTN down through MP1 and pushes OUTP up through MN1, MPD1 and MPM2, so both pairs add with the same sign. Each load node holds an NMOS diode (MND), a bleed on VBN (MNB) and one device of a cross-coupled pair (MNX1 from OUTN with its gate on OUTP, MNX2 the other way). The cross-coupled device takes away part of the diode's differential conductance, so the stage gain is the gm of the two input devices of one side over gm(MND) less gm(MNX). MNX has 2 fingers against the 4 of MND at the same size, so its gm is half of the diode's at every bias, and the loop gain of the pair is a quarter. It never reaches one, so the stage cannot latch, and the `offset` bench shows no hysteresis (below). The bleeds are 2 fingers of 1 um by 8 um, the length of the VBN reference MBNN, and take 103 nA each at tt (`make plan`). The README limits the input slew to 0.1 V/us. Near 0.9 V common mode a faster step further past the threshold couples through the idle PMOS pair and can briefly reverse OUT, and at sf with -20 C and 1.08 V even a step at that slew can. The `delay` bench steps the input only across the threshold, so no bench of the repository measures this.

The tail switch MPS steers the tail current from TP into the NMOS diode MNTD whenever TP rises more than one PMOS VSG above VSW, and MNT mirrors it into the NMOS tail at TN. VSW comes from a replica of one input NMOS finger stacked on a narrow foot device, so it follows the NMOS pair's VGS and its tail headroom over the corners. MNT has 12 fingers against the 11 of MNTD. The PMOS tail MPT gives less current as TP rises with the common mode, about 8% less by the time the switch has taken all of it, and the extra finger gives that back on the NMOS side. The current into each load node is therefore the same at both ends of the range and dips by 4% at 0.6 V. The two pairs run at nearly the same gm/ID at the ends of the range (22.1 and 22.4 per volt, `make plan`), so equal currents give gm within 3%. The PMOS pair is 32 fingers of 5 um by 1 um, which brings it near weak inversion at 642 nA a device, and the NMOS pair 12 fingers of 1 um by 4 um, which keeps its gm/ID down to that of the PMOS.

`make check-front` (`chavra check-front`, also run by `tests/test_frontcheck.py` in `make test`) solves the netlist with ngspice at tt at all seven common modes of the corner rows and at trim codes 0, +15 and -15, each with the differential input where S1P and S1N are equal, and holds it to the aims of `specs/comparator.toml`:

| figure | aim | result |
|---|---|---|
| pair gm, PMOS at 0.3 V against NMOS at 0.9 V | within 5% | 14.14 uS and 14.51 uS, 2.6% apart |
| current into each load node over 0.3 V to 0.9 V | within 5% | 617 nA to 644 nA, 4.3% apart |
| least share of its code-zero current that a diode (MND1, MND2, MPD1, MPD2) keeps at code -15 or +15 | at least 50% | 83% (MPD2 at 0.3 V) |

The load current is least at 0.6 V, where MPT has the least drain voltage while the NMOS pair does not yet take the whole tail. The differential input is set for balance at every code because, with the inputs tied, a full code drives the stage to one side, and the trimmed comparator never runs in that state.

The pair sources sit well off their bulks. At 0.3 V the PMOS source is 0.49 V below VDD, and at 0.9 V the NMOS source is 0.38 V above VSS. The planner therefore looks every pair up at the VDS and VSB of this operating point, and `tests/test_planner.py` holds the table's gm at that bias to within 2% of the gm that ngspice gives. The NMOS pair has only 0.13 V of VDS at 0.9 V, because the PMOS diodes of 2 um by 8 um need a large VSG. The tables have a VDS point at 0.15 V for that bias. A fifth point would take the 14 tables over the 5 MB that the plan allows them, so the grid has 0.15 V in place of 0.1 V and 0.2 V. At sf and ss, where the diodes' VSG is larger still, the pair leaves saturation at 0.9 V, and the first stage gains little there (see Measured figures).

`make hysteresis` runs the `offset` bench without mismatch at 0.3, 0.6 and 0.9 V at tt, sf and fs and at the other locked corners taken to 27 C (`signoff/hysteresis.toml`), because the bench ramps the input at 27 C only. In its 21 runs the hysteresis was at most 0.56 uV (ff at 27 C and 0.9 V), and in the 120 samples of the sign-off run at most 0.76 uV, against the 0.1 mV that the first stage may add. Its hysteresis at -20 C and 85 C is not measured. The same runs give the offset of the nominal sample. It is at most 0.18 mV except at 0.9 V at ss (0.94 mV, and 0.92 mV of drift to -20 C or 85 C), ss_rhigh (0.90 mV) and sf (0.45 mV), where the NMOS pair leaves saturation.

## First-stage sizing

`chavra size` (`make size`, section `size` of `specs/comparator.toml`) sizes the first stage from the gm/ID tables. It starts from the design file, takes every other size from it, and writes its proposal to `build/size/comparator.toml`. For each PMOS tail and pair it first finds every NMOS pair and tail ratio whose gm and load current meet their aims against the PMOS side, then solves every mirror and load of its lists on each of them with the table model of `chavra predict`. It predicts each candidate's offset at tt (each group's share of the variance is printed), the pair gm and load current over the common mode, the diode currents at full code of either sign, the supply at the threshold at every locked corner, the 5 mV delay at the corners where the `delay` bench is slowest, and an area estimate of every subcircuit. A candidate must meet every aim but the offset aim. The least area that also meets the offset aim is chosen, and when none does, the least predicted 3 sigma. `design/comparator.toml` is its output, and `make check-size` in `make test` runs the search again from it and holds the result equal.

Every device of a load pair has at least two fingers, because two devices of one finger each cannot share a centroid in the layout, and `chavra size` stops on a list that holds one. The bleeds are drawn at 8 um (`bleed_l`), so that 2 fingers carry about what one finger of 4 um would, and they mirror the VBN reference at its own length. The tail diode MNTD has 11 fingers, so that the NMOS tail can be set in steps of 9% of it. With 16 fingers and steps of 6%, no candidate held the load current within its aim (`docs/attempts.md`).

Three sizes of the design file are not the search's. The gain stages have MST 20 and MSB 3 (from 24 and 4) and MSP 4 fingers (from 2). The lower stage current keeps the supply inside its limit now that the NMOS tail carries as much as the PMOS tail, and the wider stage pair lowers the share of the second and third stages in the offset. They were chosen with the same table model in runs outside the repository, and the search keeps them as it keeps every size outside the first stage.

The search reaches a predicted 3 sigma of 7.89 mV at 0.9 V, and the aim of 6 mV is not met (`docs/attempts.md`). The first stage's gain is the lever: every later stage's offset is divided by it. The gain comes from the cross-coupled pair, and it slows the stage's recovery from the clipped start of the `delay` bench by the same factor. Larger cross-coupled pairs lower the offset and miss the delay aim. `chavra size -v` prints every candidate with what it misses, and these are the loads of the present list on the chosen tail and pairs (PMOS tail 26 fingers, NMOS pair 12, NMOS tail 12):

| load (diode, cross, bleed fingers) | predicted 3 sigma | predicted delay | what it misses |
|---|---|---|---|
| 4, 2, 2 (chosen) | 7.89 mV | 480 ns, ss_rhigh at 0.75 V | the offset aim |
| 5, 2, 3 | 8.33 mV | under 485 ns | the offset aim |
| 5, 3, 3 | 6.89 mV | 604 ns | the offset and delay aims |
| 6, 3, 4 | 7.16 mV | 600 ns | the offset and delay aims |
| 4, 0, 4 (bleed only) | 12.70 mV | under 485 ns | the offset aim |

The area estimate takes gate area times 5 um2 of cell for each um2 of gate in the front and 3.5 in the rest, and the resistor bodies of RB and RC times 2.8, the densities that the architecture names for the next layout. It gives 13776 um2 for the whole block (front 4480 with the half sink, bias 5236, gain stages 1736, tail 1330, output 828, trim switches 139), under the area limit of 15000 um2 but over the aim of 10000 um2. The bias reference (RC alone 1596 um2) and the PMOS mirrors on VBP dominate. The trim units of 1 um by 8 um add 1124 um2 to the 12362 um2 that units of 1 um by 4 um gave (`make size` at 25ad339). The front's present layout is drawn at about 9.3 um2 a um2 of gate, not at 5 (8334 um2 in the lvs run of `signoff run`). Each trim unit now has a drain net of its own, so the rows of the trim array carry about eight wiring tracks where the binary array had five. Meeting 10000 um2 needs a smaller unit for the VBP mirrors, which also moves every current they set, and is not done (`docs/attempts.md`).

### Stage count

At a fixed total current and the 66 dB of `dc_gain`, the solved cascade of `chavra plan` gives the least delay at four stages (98.2 tau against 101.0 tau at three). We keep three. A fourth stage saves 2.9% of the chain delay, while it adds a gain stage with its own pair offset, its share of the gain-stage current and its area. The specification conditions allow the design a stage count within 3% of the least delay (`stages.delay_margin` in `specs/comparator.toml`), and `chavra plan --feasible` fails when the design's count is outside it. Note that the thesis model spreads the whole gain over identical stages, while in this design the output stage provides most of the gain. The delay bench shows where the time goes (next section), and it is not in the count of stages.

### Trim

The trim has 15 unit sinks (MT1 to MT15, each one unit of 2 fingers of 1 um by 8 um) on drains of their own, U1 to U15. TRIM3 to TRIM0 are decoded into a thermometer code, so code k joins units 1 to k to the node TS and each step adds exactly one unit. TRIM4 steers TS onto the first-stage output named by `trim.high_sinks` (OUTP, so TRIM4 high raises the threshold) or onto the other one. With binary weighting the step from 7 to 8 would turn 7 units off and 8 on, and its error would be the root sum of all 15 unit errors. Here every step carries the error of one unit (Trim range and step).

The decoding is drawn as NMOS pass switches on the pins, with no logic gate. Unit k must conduct while the code is at least k, which needs bits set and never bits clear, so series and parallel switches give it. Units that need the same bit in series share that switch, and a unit that needs a bit in parallel reaches the far side of the shared switch through a switch of its own on the same bit. There are 32 switches, and only four of them touch TS, one per bit. At code zero the first stage therefore carries the same switch load as the binary array did. With one network per unit, 32 switch terminals sat on TS, and that capacitance alone took the sizing's predicted delay over its aim (`docs/attempts.md`). With the shared switches `make size` predicts 481 ns at ss_rhigh and 0.75 V against the aim of 485 ns, and keeps the NMOS pair of 12 fingers. At full code every unit network hangs on TS, which the `delay` bench does not see, because it runs at code zero. `tests/test_trimcode.py` and `tests/test_netlist.py` join the switches that each of the 31 codes turns on and check that exactly units 1 to k reach the side that TRIM4 selects, with CAL low and high.

The half sink for calibration is two units in series (MTHA and MTHB) drawn in the same array, so it carries half a unit's current. CAL switches it onto the output opposite the trim, so during the search it moves the threshold by half a step against the trim and the search stops on the nearest code (Trimmed offset). The series pair gives a little less than half. The `trim` bench measures the shift of CAL at code zero (`cal_shift_mv`) and its share of the mean step (`cal_share`, see Trim range and step).

A pin that floats or settles slowly must not draw current. CAL is pulled down by MCPD, a bias sink of one finger of 1 um by 8 um on VBNO, so an open CAL is low. The sign inverter (MTIP, MTIN) is starved by MTIPL on VBP and MTINL on VBNO, so a TRIM4 at mid-rail draws only their current. In `tests/test_bench_noise_powerup.py` a TRIM4 at 0.6 V adds 0.05 uA at tt, and without the starving devices more than 0.5 uA. The pass switches draw nothing static at any pin level.

The units mirror the reference diode MBNT, which is 12 fingers of the same size (6 units) and is not part of the array. It had 8 units until the first-stage sizing raised the pair gm, and the range at 8 fell under the 9 mV of `trim_range`. With 6, each unit carries a sixth of the reference current, and the steps that the `trim` bench measures lie within 5% of those that `make plan` predicts for its unit of 10.6 nA (Trim range and step).

The input-referred step is the unit current over the first-stage gm. The multiplier holds the first-stage gm flat by raising its current with temperature. A sink that mirrored the multiplier alone would therefore give a step that rises with temperature, while the threshold mismatch it cancels does not, and a code found at 27 C would no longer hold at 85 C. MBNT therefore takes two currents. MBPT mirrors a share of the multiplier current, and MBPU mirrors VGS(MBNC) over RC, which falls with temperature. MBPC feeds MBNC from the multiplier, and MBNF closes the loop that holds VGS(MBNC) across RC. The two shares are sized so that the step follows the first-stage gm.

### Gain stages and clamps

Each gain stage is a PMOS pair (MSP, 4 fingers) on a tail of 20 fingers from VBP, loaded by NMOS diodes (MSD) with bleeds (MSB) on VBN. The gain of a stage is the pair's gm over the diode's gm, so it rises as the bleed takes more of the side current. The bleed also sets how fast the stage recovers, and that matters more here.

The delay bench starts from 100 mV on the far side of the threshold, so every stage starts clipped. In a stage with a bleed, the side that gets no pair current does not stop at a lower level. The bleed pulls it down towards VSS, while the other side stays near 0.55 V. After the input steps 5 mV past the threshold, the next stage sees an input only slightly past balance, so its collapsed side charges at about the diode current at balance, which is the small current that gives the gain. We made two changes:

- MSB went from 8 to 4 fingers. The diode current at balance roughly doubles, and each gain stage gives up about 5 dB. With the first-stage sizing the stage tail went from 24 to 20 fingers and MSB to 3.
- A clamp (`comparator_clamp`, two NMOS diodes MCL of 2.5 um by 0.5 um) sits across the outputs of every preamplifier stage. It holds the collapsed side within one NMOS VGS of the other side, and it is off at balance.

Before the first-stage sizing, the earlier sizes (8 bleed fingers, no clamps) gave 417 ns at ss_rhigh and 0.45 V in the `delay` bench, and the clamps brought it to 250 ns. The bench also prints when each stage output crosses balance. With the present sizes, at ss_rhigh and 0.75 V (480 ns on the rising edge, the worst of the locked corners), the first stage crosses 387 ns after the input, the second 408 ns, the third 425 ns and OUT 480 ns, so the first stage takes most of the time. The figures are from the `delay` runs of the sign-off of `make test`.

The first stage takes its gain from the cross-coupled pair instead (First stage), because its gain divides the offset of every later stage.

### Start-up

A beta multiplier also has a state with no current. The start-up chain (MBS1 and MBS2, two NMOS diodes from VBP to NA) conducts while the reference is off and VBP sits near VDD. At ss, -20 C and 1.08 V, two NMOS thresholds no longer fit under the supply, and the reference stayed at about 1 nA after both supply ramps. Widening the chain does not help, because in the running state at ff_rlow, where the thresholds are lowest, the chain sees almost as much voltage as it has to start from at ss, -20 C. With the chain at 4 um by 0.5 um the reference still did not start at ss, -20 C, and the supply at ff_rlow rose from 11.0 uA to 14.3 uA.

MBK (16 fingers of 5 um by 4 um, an NMOS capacitor from VBP to VSS) therefore holds VBP down while the supply ramps, so that the PMOS mirror feeds the loop until it regenerates. With 8 fingers the reference did not start at ss, -20 C, with 10 it did, and 16 are drawn for margin. It adds nothing to a DC operating point, so the chain stays for the benches that start from one. Note that a supply ramp much slower than the 100 us of the `powerup` bench leaves only the chain, which does not start the reference at ss, -20 C. That corner is now part of `signoff/comparator.toml` (`ss_cold`), so every row is judged there (see Crossings).

### Output stage

The last preamplifier stage drives a PMOS pair with an NMOS mirror load, which makes the signal single-ended. A common-source stage with a current-source load follows, and then an inverter starved from both rails by devices on VBP and VBNO, which holds the crowbar current of a mid-rail input to its starving current.

VBNO is a line of its own (MBPNO and MBNNO, copies of MBPN and MBNN). With the inverter's starving device on the shared VBN, OUT switching moved the first-stage bleeds, and with the input held just above the threshold a mismatch sample oscillated rail to rail. The slow ramp of the `offset` bench does not show this, so both Monte Carlo benches now hold the input still near the threshold (Holds near the threshold).

## Layout of the front

`chavra layout` reads the sizes and the matched groups from the design file and the connectivity from the rendered netlist, and writes a Magic script that draws every finger with the kit's device generator. Each matched group is a two-dimensional common centroid (ABBA over BAAB for a pair) with dummy fingers at both ends of every row. A member with fewer fingers than its partner leaves dummies in the sites it does not use, so a design with one input device halved still places. The group `load_n` holds the six NMOS loads of the first stage (MND, MNX and MNB of both sides) in three rows. The trim array holds the 15 units and the two units of the half sink, 5 rows of 7 sites in the design with a dummy at the centre and at both ends of every row. Every finger faces a finger of the same device mirrored through the centre, so each unit, and each half of the half sink, has its centroid on the centre. Units are placed from the centre outward in code order, and unit k+1 starts on the other side of the centre from unit k, so a gradient does not add up along the code. The PMOS devices sit in an n-well ring tied to VDD, the NMOS devices in a p+ ring tied to VSS, and a p+ ring tied to VSS surrounds the whole cell.

The interleaved grid cannot centre every group. A member with an odd finger count needs a site on the group's axis, which a row of paired sites does not have. The bleeds MNB1 and MNB2 of `load_n` (5 fingers each) were off the group centre on the first layout for that reason. Where the interleaved grid does not centre a group, the generator moves the fewest fingers to sites that do (an integer program in SciPy), and failing that it searches for the narrowest grid that centres exactly, both searches limited by count. Every row of a band is drawn at one pitch, so that a centroid in y depends on the row counts alone. `tests/test_layout.py` reads the gate boxes of the built GDS and holds each member's centroid to its group's centre within 0.001 um in both axes, for the design and for the cases with one member halved. One case cannot be exact (members of 5 and 5 fingers in two rows, which no row can share evenly), and it is held to its least offset of 0.1 slot and 0.1 row.

Every port label covers its whole wire, so Magic writes it as a pin of real width, and the test checks that each pin lies on metal of its own net.

## Junctions

Every transistor in the netlist carries the drain and source junctions of the finger that the layout draws (`chavra.layout.junction`). Each finger is a kit cell of its own, 0.34 um from the next, so no diffusion is shared, and each side reaches 0.29 um past the gate. The perimeter includes the gate edge, as the kit's BSIM4 cards take it (`permod = 1`).

| value | per finger of width W | MP1 (W = 5 um) | W = 1 um |
|---|---|---|---|
| ad, as | 0.29 W um2 | 1.45 | 0.29 |
| pd, ps | 2 (W + 0.29) um | 10.58 | 2.58 |

The values are per finger in um2 and um, because the kit's library sets `.option scale=1.0u`, and `m` multiplies them with the rest of the finger (`tests/test_netlist.py::test_junctions_reach_the_model`). `tests/test_junction.py` extracts the built front with Magic and holds each of its 146 fingers, and the total of every net off the rails, to the netlist within 1%, and all of them agree exactly. The devices outside the front take the same rule as the front's generator would draw them, and no extraction checks them until the whole block is laid out. Magic 8.3.629 writes the first finger of each kit cell with its own values on top of the net's total in its flat output, so the test takes the largest value on a net as the total.

## Device data and plan

`chavra tables` sweeps each low-threshold device at every finger width of the design file, at each corner of the locked limits, and writes one table per corner and device to `data/gmid/`. The grid is L of 0.35, 0.5, 1, 2, 4 and 8 um, VDS of 0.05, 0.15, 0.5 and 1.32 V, and VSB of 0, 0.3 and 0.6 V for both types (for the PMOS, the well above the source). VGS runs in 50 mV steps from 0 to 1.1 V, where the pairs and loads are biased, and in 100 mV steps above and below. The grid reaches -0.2 V for the NMOS and -0.5 V for the PMOS, because gm/ID in deep weak inversion levels off towards its limit only there, at ff_rlow for the PMOS. The lookup is linear in log L and a monotone cubic along the other axes, because a straight line between 50 mV steps of VGS missed a separate run of the same device by 2.3% in moderate inversion. Each table header states how the corner compares with tt. At L = 2 um and VGS = 0.45 V, `sf` gives the NMOS 1.86 times and the PMOS 0.076 times the tt current, and `fs` the reverse direction, which is the opposite of the comment in the kit library. The 14 tables hold 4.76 MB.

`chavra check-tables` holds the tables to separate ngspice runs and to the bounds below. The figures are from `make check-tables`, which `make test` repeats on every landing.

| check | limit | result |
|---|---|---|
| ID and gm of a separate one-device run, tt, at the input-pair sizes (NMOS 1 um by 4 um, PMOS 5 um by 1 um), at a grid point and in the middle of a grid cell | 1% | worst 0.996% (PMOS ID, VGS 0.425 V, VDS 0.325 V, VSB 0.15 V), NMOS at the same point 0.87% |
| gm/gds, fT, the four capacitances, VT and both noise densities of a separate run at one grid point (tt, VGS 0.4 V, VDS 0.5 V), with the capacitances from AC terminal currents at 1 MHz, gds from a central difference and the noise from the total drain noise at 1 Hz and 100 MHz | 2% | worst 0.035% (PMOS thermal noise) |
| weak-inversion slope factor n from the peak gm/ID, input-pair sizes, every table | 1.2 to 1.7 | 1.264 (ff NMOS) to 1.408 (ss PMOS) |
| sigma of the VGS difference of 200 pairs at fixed current, seed 4093, against sqrt(2) A_VT over the root of the area | 25% | NMOS 1.227 mV against 1.220 mV, PMOS 1.107 mV against 1.218 mV |

The cell from 0.15 V to 0.5 V of VDS is the widest of the grid, and the PMOS current in its middle sits just inside the 1% limit. In deep weak inversion gm/ID approaches 1/(n kT/q) and does not turn down in these models, so the peak of the input-pair curves sits at the lowest VGS of the grid. The check accepts a peak there only where gm/ID rises by no more than 0.2% over the last step, and fails a peak at the top of the grid. Nine of the other sizes, which are printed and not judged, have not levelled off by the lowest VGS.

The PMOS pair falls 9.1% short of its prediction because the kit shifts the PMOS threshold through `delvto`, which moves VSG at a fixed current by only 0.90 of the shift. An offset prediction from the coefficient alone will therefore read high for the PMOS pair.

`chavra plan` applies the method of the thesis (Koullias, Analog Comparator Design and Testing Techniques in a Linear Array Fabricated Using a Complementary Bipolar Technology, sections 2.1 to 2.2 and 4.2.4) to the locked limits and to `specs/comparator.toml`. `make plan` gives the following for the design.

| part | result |
|---|---|
| cascade | the solved half-swing delays match Table 2.3 within 0.001 for n = 1 to 10 (0.6931 at n = 1) |
| stages | for the 66 dB of `dc_gain` (A = 1995), the least delay at fixed total current is at 4 stages (98.17 tau against 100.99 at 3), beside ln(A)/2 = 3.80. The design's 3 stages lie 2.9% over the least, inside the 3% margin. |
| budget | a half window of 1154 uV, which is 8.0 bits over a full scale of 0.6 V |
| trim | feasible. The first-stage gm at the operating point is 14.17 uS at 0.3 V and 14.38 uS at 0.9 V. A range of 10.33 mV (the mean plus 4 sigma of the 500 samples of `make mc500` at 0.9 V, in `specs/comparator.toml`) needs a unit of at least 9.91 nA, a step of 0.8 mV allows at most 11.33 nA, and the plan takes 10.60 nA, a step of 0.748 mV at 0.3 V and 0.737 mV at 0.9 V. |

The two aims leave the pair gm a variation of 1.16 over the range, and the design's is 1.015. The `trim` bench measures steps within 5% of the plan's (Trim range and step).

## Measured figures

The benches are templates in `templates/bench_*.spice.j2`, which `chavra benches` renders into `build/bench/` for `signoff run`. Each does all its measurements in one ngspice run and fails the run (`quit 1`) when it cannot find the threshold, when OUT misses a crossing or a rail, or when a bias point is off. Every operating point starts cold, and on this netlist ngspice's first attempt, Newton from its starting guess, never converged, so the benches skip it (`.option noopiter`) and go straight to gmin stepping. The figures below come from the whole `signoff run signoff/comparator.toml` that `make test` repeats on every landing (`build/signoff/comparator/spec/table.md` and `values.csv`), on the schematic at code zero. The columns give the worst value of each corner over the common modes of the row.

| corner | supply (uA) | gain (dB) | delay at 5 mV (ns) | spread (ns) | noise (uVrms) | started |
|---|---|---|---|---|---|---|
| tt | 7.5 | 102.7 | 554 | 380 | 31.7 | 1 |
| ss | 8.0 | 87.9 | 597 | 380 | 183.0 | 1 |
| ff | 6.9 | 101.3 | 562 | 387 | 27.7 | 1 |
| sf | 6.8 | 88.2 | 631 | 397 | 225.9 | 1 |
| fs | 8.1 | 93.1 | 560 | 387 | 30.0 | 1 |
| ss_rhigh | 7.1 | 89.1 | 652 | 417 | 153.8 | 1 |
| ff_rlow | 11.6 | 96.4 | 377 | 279 | 30.3 | 1 |
| ss_cold | 3.7 | 109.9 | 5600 | 4544 | 152.0 | 1 |
| limit | at most 12 | at least 66 | at most 500 | at most 200 (stretch) | at most 150 (stretch) | 1 |

The supply, gain, offset, trim and start-up rows pass on the schematic at the seven locked corners, and the delay does not. The supply is largest at ff_rlow and 0.9 V (11.63 uA, 3% under the limit), where the bias current is highest. The delay figures are the schematic's at code zero, which is how the `delay` bench runs. There the delay misses at 21 of the 49 locked points, at every corner but ff_rlow and between 0.5 V and 0.9 V, and worst at ss_rhigh and 0.9 V (652 ns). The bench prints when each stage output crosses balance, and the first stage takes most of the delay (524 ns of the 652 ns there), because each of its outputs carries the junctions of 32 PMOS fingers of 5 um (Junctions). At 0.6 V and above a one-sided edge is the slowest at every corner (433 ns with the symmetric drive at ss_rhigh and 0.9 V). With the front's extracted wiring, which loads each first-stage output further, or at a nonzero trim code, where each unit network joined loads TS (Trim), the delay is longer and misses at nearly every point, tt at every common mode included. No bench of the repository runs either case yet. Both stretch rows miss. The spread is 279 ns to 417 ns at every locked corner, and the noise exceeds 150 uVrms at ss, sf and ss_rhigh at 0.9 V, where the NMOS pair leaves saturation and the first stage gains little.

The project's own corner `ss_cold` misses the delay at every common mode, from 671 ns at 0.3 V to 1125 ns at 0.6 V, 3377 ns at 0.75 V and 5600 ns at 0.9 V. The bench prints when each stage output crosses balance, and the first stage takes nearly all of it. At 1.08 V and -20 C the PMOS tail runs short of headroom before the tail switch has handed its current over, and the NMOS pair is left with the little VDS that the PMOS diodes allow. The 5 mV window of the bench is 6 us, so that it measures these delays instead of failing on them. `comparator:spec:delay_5mv*` stays in `signoff/pending`.

A threshold detector holds one input at its reference and moves the other, so the `delay` bench has three drives in one run. The symmetric drive moves both inputs by half the difference. The INP and INN drives move one input with the other held at the common mode. `alter` switches the gains of EP and EN between the drives, and each transient checks that both inputs followed their share within 1 uV. Each drive finds its own threshold by bisection, the one-sided drives within 1 mV of the symmetric threshold. `tpd_5mv_ns` is the longest of the six 5 mV edges, and the bench prints every edge and names the worst. The 500 mV events and `spread_ns` stay on the symmetric drive, because a one-sided 500 mV step does not fit between the rails at most common modes. During a one-sided event the common mode rests 50 mV from the test point. In the sign-off run of `make test` a one-sided edge was the slowest at 49 of the 56 points, most often the fall with INN driven (28 points), and the symmetric drive at 7 points, all between 0.3 V and 0.55 V. `tests/test_benches.py::test_delay_takes_the_slowest_drive` holds the choice on a behavioural comparator whose delay depends on the common mode, with the INP edge, the INN edge and the symmetric drive slowest in turn.

The `noise` bench biases the comparator where the last preamplifier stage is balanced, and it refers the noise at that stage's output to the input. It checks its own bias point: the gain of the noise analysis, an `.ac` gain and the incremental DC gain of two operating points must agree within 15%, or the run fails. In the sign-off run of `make test` they agreed within 0.03 dB in every run.

## Untrimmed offset

The `offset` bench finds the threshold by bisection at 27 C, then ramps the input up and back down by 0.5 mV about it at 5 mV/s and takes both crossings of OUT (a run fails when either is missing). It prints the midpoint (`vos_mv`), the hysteresis, and the largest change of the bisected threshold at -20 C and 85 C (`drift_mv`), with the supply current at each temperature to show that the change took. The ramp is slow so that both crossings are read at the DC threshold. After the ramp the bench holds the input still near the threshold (Holds near the threshold). The searches at -20 C and 85 C start from a bracket of 3 mV either side of the threshold at 27 C, and an end that does not hold the crossing is widened to the span. `make hysteresis` runs it on the nominal sample at every corner (First stage).

The row runs 40 mismatch samples at 0.3, 0.6 and 0.9 V in every CI run, and it passes on the schematic. In the sign-off run of `make test`:

| common mode | mean | sigma | mean - 3 sigma | mean + 3 sigma | predicted sigma |
|---|---|---|---|---|---|
| 0.3 V | -0.30 mV | 2.41 mV | -7.53 mV | 6.93 mV | 2.43 mV |
| 0.6 V | -0.12 mV | 2.27 mV | -6.94 mV | 6.69 mV | 2.21 mV |
| 0.9 V | 0.11 mV | 2.59 mV | -7.67 mV | 7.89 mV | 2.63 mV |

The limit is 9 mV either way, so the row has 1.11 mV of margin at 0.9 V. The trim networks and the half sink added devices to the netlist, so every fixed seed now draws another set of samples than before, and these figures differ from those of af9efd3 by the draw. `make mc500` repeats the bench on 500 samples outside CI and writes `docs/offset_mc500.md` (sigma 2.40, 2.16 and 2.57 mV, every mean plus or minus 3 sigma within 7.8 mV, largest drift 0.77 mV at 0.9 V).

`chavra predict` also gives the offset sigma of every group. At the threshold point that it solves, it linearizes the circuit with OUT held at VDD/2 and finds how far the threshold moves for a gate shift of each transistor and a relative change of each resistor. Each device's shift has the kit's coefficient over the root of its gate area, so a pair's sqrt(2) comes out of the sum. The kit applies the mismatch as a threshold shift, and at fixed current VSG moves by only about 0.90 of it for the PMOS (0.85 at 2 uA, lower at the smallest sizes) and 0.99 for the NMOS, so those factors are applied. `make compare` holds the predicted sigma to the Monte Carlo within a factor of 1.5, and the worst ratio is 1.09 at 0.9 V.

| group (predicted sigma, mV) | 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| input pairs (NMOS, PMOS) | 0.00, 1.10 | 0.34, 0.76 | 1.10, 0.00 |
| PMOS diodes and crosswise mirrors | 0.00 | 0.52 | 1.23 |
| NMOS diodes, cross-coupled pair and bleeds | 1.26 | 1.20 | 1.29 |
| stage 2 pair, loads | 1.06, 0.67 | 0.95, 0.60 | 0.95, 0.60 |
| stage 3 pair, loads | 0.62, 0.40 | 0.56, 0.36 | 0.56, 0.36 |
| output stage | 1.00 | 0.89 | 0.90 |
| total | 2.43 | 2.21 | 2.63 |

The first stage gains 3.8 to 4.0 (`make plan`), and every later stage's offset is divided by that. The stages after the first still carry a third to a half of the variance, and the NMOS loads of the first stage about a quarter (`make size`).

Each group's drift is predicted as the sigma of one sample's change, from the change of its sensitivity with temperature. The committed tables hold tt at 27 C only, so the slope is taken from ff at -20 C and ff_rlow at 85 C and applied at tt. It gives 0.12 to 0.16 mV at -20 C and 0.15 to 0.20 mV at 85 C. In the 40 samples of the sign-off run the largest drift was 0.65 mV at 0.3 V, 0.64 mV at 0.6 V and 0.60 mV at 0.9 V. Both are above the 0.1 mV per sample that the trim budget aims at (T1 in `docs/review.md`).

## Trim range and step

The `trim` bench finds the threshold by bisection on operating points at each of the 31 codes, the first over the span of the `dc` bench and each next one from a bracket of 0.15 mV either side of the threshold that the last step predicts. An end that does not hold the crossing is widened to a bracket about the last threshold and then to the span. It prints the shift at +15 and -15 against code zero, `range_mv` (the smaller of the two), `step_mv` (the largest step between adjacent codes) and `monotonic`. In the sign-off run of `make test`, at tt:

| common mode | range | largest step | CAL shift | CAL share of the mean step |
|---|---|---|---|---|
| 0.3 V | 11.04 mV | 0.741 mV | 0.388 mV | 0.528 |
| 0.6 V | 10.95 mV | 0.736 mV | 0.385 mV | 0.527 |
| 0.9 V | 11.51 mV | 0.777 mV | 0.404 mV | 0.526 |

Over all seven common modes of the rows the range is 10.95 mV to 11.51 mV (at least 9 mV) and the largest step 0.736 mV to 0.777 mV (at most 1 mV), and every code raises the threshold over the last. `make plan` predicts a step of 0.748 mV at 0.3 V and 0.737 mV at 0.9 V, and `make compare` holds the prediction to the bench within a factor of 1.5 (worst 1.054 at 0.9 V).

After the codes the bench sets code zero again, raises CAL and finds the threshold once more. The shift (`cal_shift_mv`) is 0.526 to 0.528 of the mean step at tt (`cal_share`), not 0.5, so the half sink of the nominal sample moves the rounding point by about 0.02 mV. The residual budget of `make plan` counts only the random error of the half sink, so these 0.02 mV come out of its room of 0.021 mV (Trimmed offset).

The stretch rows print the same figures at every corner at 0.3, 0.6 and 0.9 V. At ss, sf and ss_rhigh at 0.9 V the step is 4.4 mV to 6.9 mV and the range 61 mV to 89 mV, because the NMOS pair leaves saturation there and the first-stage gm falls (First stage). At ss_cold and 0.9 V the trim at code -15 outweighs a differential input of 100 mV, so the bench does not find the threshold and the stretch rows are not measured there.

In a run at 27 C the bench also finds the full-code shifts at -20 C and 85 C, with the code held, and prints the largest change of either as `trim_drift_mv`. The trim budget aims at about 0.05 mV. In the sign-off run of `make test` it is 0.37 mV to 0.54 mV at tt over the seven common modes, and the shifts are larger at both ends than at 27 C. A mix of the two shares of the trim reference can tilt that curve but not flatten it (`docs/attempts.md`). At sf and 0.9 V the threshold at full code leaves the span at -20 C, and the run says so instead of giving the figure.

A step carries the error of one unit, because the thermometer decoding adds one unit a code. The unit of 2 fingers of 1 um by 8 um has a current sigma of 3.45% (`make plan`), so at 3 sigma the largest step may be 0.077 mV off. With binary weighting the carry from 7 to 8 would swap all 15 units and give 0.300 mV, which alone would take the room left after half a step. The units keep their size of 2 fingers of 1 um by 8 um, because the budget has no room for the 0.155 mV that a unit of one finger of 1 um by 4 um would give at 3 sigma (6.9% in `make plan` at 25ad339).

## Trimmed offset

The `trimmed` bench trims each mismatch sample the way the chip will be trimmed, and then measures what is left. With the inputs tied, CAL high and every TRIM pin low, it takes OUT at an operating point. OUT high means the threshold lies below zero, so TRIM4 is set high, which raises it. It then sets TRIM3 to TRIM0 in turn and keeps each bit while OUT has not flipped from its first decision. The half sink holds the threshold half a step against the trim during these decisions, so the search stops on the nearest code and not on the last one before the flip (R1 in `docs/review.md`). The sign is set in a fixed direction, so a circuit with an inverted sign drives the search to full code instead of being followed. With CAL low, the bench finds the threshold by bisection and ramps the input up and back down by 0.5 mV about it at 5 mV/s. The residual is the crossing farther from zero, and a ramp that misses either crossing fails the run. The code is then held, and the bisection and the ramp are repeated at -20 C, 37 C and 85 C. The run fails when the supply current at any of them is within 0.1% of that at 27 C, because the temperature change has then not taken. `residual_mv` is the residual farthest from zero over the four temperatures. At 27 C the bench also holds the input still at the code found and at codes +15 and -15 (Holds near the threshold). The searches away from the span start from a bracket of 2 mV about zero at the code found, from the threshold of the code found to 20 mV beyond it at full code, and from 2 mV about the threshold at 27 C at the other temperatures, and an end that does not hold the crossing is widened to the span. Away from 27 C the threshold only centres the ramp, so that search stops at 20 uV. One sample takes about 10 s of one core.

The row `offset_trimmed` runs the bench on 40 samples at 0.3, 0.6 and 0.9 V and misses on the schematic. In the sign-off run of `make test` (`docs/offset_trimmed.md`, written by `make trimmed-report` from that run), every one of the 120 samples lies within 0.5 mV at 27 C and at 37 C, and 88 of them at all four temperatures. The worst residual is 0.933 mV at 85 C and 0.6 V.

| common mode | largest residual at 27 C | largest change to -20 C | largest change to 85 C | samples within 0.5 mV at all four temperatures |
|---|---|---|---|---|
| 0.3 V | 0.365 mV | -0.607 mV | 0.462 mV | 30 of 40 |
| 0.6 V | -0.393 mV | -0.531 mV | 0.659 mV | 28 of 40 |
| 0.9 V | 0.380 mV | 0.482 mV | 0.649 mV | 30 of 40 |

The search and the rounding leave at most 0.393 mV at 27 C, inside the static part of the budget below. What takes the row over its limit is the drift of the held code, which grows with the size of the code (sample 29, the worst at 85 C, took code +8 at 0.3 V and 0.6 V). Both parts of that drift are measured: the untrimmed offset moves by up to 0.65 mV in the `offset` bench (Untrimmed offset), and the full-code trim shift by 0.37 mV to 0.54 mV in the `trim` bench (Trim range and step).

The offset rows and the trim hold at 1.2 V, where the specification states them. At 1.08 V near 0.9 V common mode the NMOS pair, whose drains sit one PMOS-diode VSG under VDD, leaves saturation while the PMOS pair is off, and the first stage loses its gain. The offset then spreads several times wider and the step grows, and neither a code found at 1.2 V nor a search made at 1.08 V brings the offset within 0.5 mV there. The rows run the `offset` and `trimmed` benches at tt and 1.2 V only, so no bench of the repository measures the offset spread or the trim search at 1.08 V. In the sign-off run of `make test` the `trim` bench gives a step of 5.7 mV at ss and 4.4 mV at ss_rhigh at 0.9 V, both at 1.08 V, and 6.9 mV at sf at 1.2 V, where the slow NMOS pair leaves saturation too (`chavra:stretch:trim_corners`).

`make plan` prints the residual budget. The random errors are counted at 3 sigma of the unit's current mismatch (3.45%), and the drift terms are the aims of `specs/comparator.toml`.

| term | from | mV |
|---|---|---|
| half the largest step | 0.748 mV / 2, PMOS pair at 0.3 V | 0.374 |
| half sink | 3 x 3.45% / sqrt(2) x 0.374 mV | 0.027 |
| adjacent codes | 3 x 3.45% x 0.748 mV (binary weighting: 0.300) | 0.077 |
| static sum | | 0.479 |
| untrimmed drift | aim per sample | 0.100 |
| full-code trim drift | aim | 0.050 |
| sum with the drift aims | | 0.629 |

The static part leaves 0.021 mV under the limit of 0.5 mV, and `chavra plan --feasible` fails when it leaves none. The budget with the drift aims does not close, by 0.129 mV, so even drifts held to their aims would leave samples outside the limit at a step of 0.75 mV. The measured CAL share of 0.527 (Trim range and step) takes a further 0.02 mV of the static room. Closing the budget needs a smaller step (the range of 9 mV allows 0.6 mV) or drift well under the aims, and both belong to the drift work that follows. Until then `comparator:spec:offset_trimmed*` stays in `signoff/pending`.

The planted fault `trim_sign` moves the trim current from OUTP to OUTN in the design file. The sign-off cannot count it as caught while the row already fails without it, so `comparator:faults:trim_sign` stays in `signoff/pending` too. `tests/test_bench_trimmed.py` shows the search on a behavioural comparator whose trim moves the wrong way running to full code.

## Holds near the threshold

A comparator whose bias lines carry part of its output back to its input can oscillate with the input held near the threshold. A slow ramp can pass the same point without showing it, because the ramp's long steps are integrated with gear, which damps the oscillation. The `offset` and `trimmed` benches therefore hold the input still at 27 C in every Monte Carlo sample.

Each bench first finds the sample's span, the input step that takes OUT from 10% to 90% of VDD, by bisection on operating points about the threshold (`span_uv`). The input is then held at the 50% point, 2 spans above it, 0.5 spans below, 0.5 above and 2 below, in that order (holds 1 to 5), so every hold after the first is entered by a step across the threshold or away from it. The holds form one transient of their own. It starts from an operating point 0.5 mV below the threshold and steps into each hold in 1 us, so no hold starts from a balanced operating point. A hold fails when OUT swings by more than 10% of VDD over its second half, and the holds 2 spans out also fail when OUT does not end within 10% of VDD of the rail that their side calls for. `held_still` is 1 when every hold passes, and `hold_failed` gives the first that failed (0 for none). The transient stops at the first failure.

Each hold lasts 250 us in steps of at most 1.25 us. The `trimmed` bench holds at the code found and then at +15 and -15, each about its own threshold and 50% point with the span of the code found, and then restores the code found for the other temperatures. It prints `hold_failed`, `hold_failed_plus15` and `hold_failed_minus15`.

`make check-hold` (`chavra check-hold`) reads every `offset` and `trimmed` run of the last sign-off run and fails unless `chavra:bench:hold` in `signoff/pending` names exactly the runs and codes that do not hold still. In the sign-off run of `make test`, at tt:

| bench | common mode | span | samples that hold still | holds that failed |
|---|---|---|---|---|
| offset | 0.3 V | 3.5 uV to 22.9 uV | 40 of 40 | |
| offset | 0.6 V | 3.1 uV to 20.3 uV | 40 of 40 | |
| offset | 0.9 V | 3.1 uV to 20.8 uV | 40 of 40 | |
| trimmed | 0.3 V | 3.4 uV to 22.6 uV | 16 of 40 | hold 2 at code -15 in 24 samples |
| trimmed | 0.6 V | 3.0 uV to 20.2 uV | 16 of 40 | at code -15, hold 2 in 22 samples, hold 1 and hold 4 in one each |
| trimmed | 0.9 V | 3.0 uV to 20.7 uV | 38 of 40 | hold 2 at code -15 in 2 samples |

Every offset sample holds still, and the largest swing of any hold was 1.3 mV (sample 36 at 0.3 V), against 120 mV. At code -15, 50 of the 120 trimmed samples oscillate rail to rail with the input held at or above the threshold, and none do at the code found or at +15. No bench of the repository yet shows which line carries the oscillation back to the input. Which samples fail is sensitive to where within its span the hold sits: before the searches of the `trimmed` bench started from brackets, the same samples gave 62 failures (`signoff sim signoff/comparator.toml trimmed --schematic --samples 40` at 1a35852). The design is unchanged, and `chavra:bench:hold` stays in `signoff/pending` with the failing runs until these holds pass. The holds add about 2 s to a sample of the `offset` bench and about 6 s to one of the `trimmed` bench.

## Predicted gain and delay

`chavra predict` predicts the DC gain and the 5 mV delay at every locked corner and common mode from the design file and the gm/ID tables, and `chavra compare` holds each prediction to the figure of the last sign-off run within a factor of 1.5 (gain compared in V/V). `make test` runs both after the sign-off. The prediction solves the rendered netlist itself, with each transistor's current, conductances and charges taken from the tables. Between grid points the current follows the tables' own gm/ID and gds/ID, and in VDS a triode shape fitted to the 0.05 V and 0.15 V points is taken out first, because the 10% point of the gain sits where the output inverter's devices have only 5 mV to 130 mV across them. The drain and source share the channel charge 40 to 60, as the kit's models do. The resistor is not in the tables, so its value at each corner comes from the kit's model files (`res_high_po` with its corner parameters), checked against the expressions the code repeats.

The gain is found as the `dc` bench finds it, from the threshold and the 10% and 90% points of OUT. The delay is a transient of the bench's own event, from the operating point 100 mV on the far side through the 1 ns step to 5 mV beyond the threshold, with 20 fF on OUT, both edges. Every stage therefore starts clipped and slews before it is linear, which a linear cascade started from balance would not see (R7). The delay is the bench's own event in each of its three drives, each one-sided drive from its own threshold, and the prediction takes the worst of the six edges. In `make test` the worst ratios were 1.07 for the gain (95.8 dB predicted against 96.4 dB at ff_rlow and 0.3 V) and 1.31 for the delay (321 ns predicted against 421 ns at ss_rhigh and 0.3 V). The tables were swept without junctions, so the prediction leaves out the junction capacitance that the netlist now carries (Junctions) and reads low by up to that much. `chavra size` still holds its delay aim on the symmetric drive, on which the present sizes were found. The project corner `ss_cold` has no tables, so `make compare` lists its points as not compared.

## Crossings

`make crossings` runs the `dc` and `powerup` benches on the schematic at the corners that the specification's ranges allow but the locked corners do not combine (`signoff/crossings.toml`). It is not part of CI. The figures are from `make crossings` on the present design. The reference first failed to start at ss_cold (see Start-up), and that corner was added to `signoff/comparator.toml` when it was mended.

| corner | process | supply, temperature | resistors, capacitors | supply current (uA) | gain (dB) | started |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V, -20 C | typical | 3.7 | 109.9 | 1 |
| ff_hot_low | ff | 1.08 V, 85 C | typical | 9.0 | 88.9 | 1 |
| sf_hot_low | sf | 1.08 V, 85 C | typical | 7.8 | 73.3 | 1 |
| fs_hot_low | fs | 1.08 V, 85 C | typical | 9.8 | 73.3 | 1 |
| sf_cold_high | sf | 1.32 V, -20 C | typical | 6.1 | 107.4 | 1 |
| fs_cold_high | fs | 1.32 V, -20 C | typical | 7.2 | 99.3 | 1 |
| ss_rlow | ss | 1.08 V, 85 C | low | 9.2 | 86.8 | 1 |
| ff_rhigh | ff | 1.32 V, -20 C | high | 6.0 | 100.5 | 1 |

Every crossing meets the supply, gain and start-up rows. The gain is lowest with 1.08 V and 85 C at sf (73.3 dB at 0.9 V) and at fs (73.3 dB at 0.3 V), and the supply is largest at fs with 1.08 V and 85 C (9.8 uA at 0.9 V).
