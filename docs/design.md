# Design notes

These notes follow the first sizing of the comparator in `design/comparator.toml`. The schematic netlist is rendered from that file by `templates/comparator.spice.j2`, and the layout of the first stage by `chavra layout`. Every size named below is a key of the design file.

## Signal path

The comparator is three preamplifier stages and an output stage. Each stage hands on a differential signal whose common mode sits one NMOS VGS above VSS (about 0.3 V to 0.4 V), so every stage after the first has a PMOS input pair.

| subcircuit | what it contains |
|---|---|
| `comparator_bias` | weak-inversion beta multiplier with its start-up chain, and the reference diodes for VBN, VTRIM and VSW |
| `comparator_tail` | the 1.2 uA PMOS tail of the first stage, the tail-current switch and the NMOS tail mirror |
| `comparator_front` | both input pairs, their folded loads and the 15 trim sinks (laid out) |
| `comparator_trim` | the bit switches and the sign steering of the trim current |
| `comparator_stage` | a gain stage, instantiated for stages 2 to n |
| `comparator_output` | differential to single-ended stage, common-source stage and current-starved inverter |

### First stage

The PMOS pair (MP1, MP2) drains straight into the NMOS diode loads (MND1, MND2). The NMOS pair (MN1, MN2) drains into PMOS diodes (MPD1, MPD2), which are mirrored crosswise onto the same load nodes by MPM1 and MPM2. INP rising therefore pulls OUTN down through MP1 and pushes OUTP up through MN1, MPD1 and MPM2, so both pairs add with the same sign. Because the tail switch keeps the sum of the two tail currents constant, the current into each diode load does not change with the common mode, and neither does the output common mode. The bleeds MNB1 and MNB2 take part of that current away from the diodes, so the stage gain is set by the ratio of the pair gm to the diode gm.

The tail switch MPS steers the tail current from TP into the NMOS diode MNTD whenever TP rises more than one PMOS VSG above VSW, and MNT mirrors it into the NMOS tail at TN. VSW comes from a replica of one input NMOS finger stacked on a narrow foot device, so it follows the NMOS pair's VGS plus its tail headroom over the corners (0.457 V at ff_rlow to 0.543 V at fs, 0.502 V at tt). The MNTD to MNT ratio of 5 to 4 evens out the gm of the two pairs, whose gm per unit current differs.

### Trim

TRIM3 to TRIM0 switch 8, 4, 2 and 1 unit sinks (MT) onto one node, and TRIM4 steers that node onto OUTP (TRIM4 high, threshold raised) or OUTN. The units mirror the reference diode MBNT, which is 8 fingers of the same unit and is not part of the array.

The input-referred step is the unit current over the first-stage gm. The multiplier holds the first-stage gm flat by raising its current with temperature. A sink that mirrored the multiplier alone would therefore give a step that rises with temperature, while the threshold mismatch it cancels does not, and a code found at 27 C would no longer hold at 85 C. MBNT therefore takes two currents. MBPT mirrors a share of the multiplier current, and MBPU mirrors VGS(MBNC) over RC, which falls with temperature. MBPC feeds MBNC from the multiplier, and MBNF closes the loop that holds VGS(MBNC) across RC. The two shares are sized so that the step follows the first-stage gm.

### Output stage

The last preamplifier stage drives a PMOS pair with an NMOS mirror load, which makes the signal single-ended. A common-source stage with a current-source load follows, and then an inverter starved from both rails by devices on VBP and VBN, which holds the crowbar current of a mid-rail input to its starving current.

## Layout of the front

`chavra layout` reads the sizes and the matched groups from the design file and the connectivity from the rendered netlist, and writes a Magic script that draws every finger with the kit's device generator. Each matched group is a two-dimensional common centroid (ABBA over BAAB for a pair) with dummy fingers at both ends of every row. A member with fewer fingers than its partner leaves dummies in the sites it does not use, so a design with one input device halved still places. The trim array holds the 15 units with bits interleaved about the centre. The PMOS devices sit in an n-well ring tied to VDD, the NMOS devices in a p+ ring tied to VSS, and a p+ ring tied to VSS surrounds the whole cell.

## Device data and plan

`chavra tables` sweeps each low-threshold device at every finger width of the design file, at each corner of the locked limits, and writes one table per corner and device to `data/gmid/`. The grid is L of 0.35, 0.5, 1, 2, 4 and 8 um, VGS from 0 to 1.35 V in 50 mV steps, VDS of 0.05, 0.2, 0.5 and 1.32 V, and VSB of 0, 0.3 and 0.6 V for the NMOS only. The lookup is linear in log L and a monotone cubic along the other axes, because a straight line between 50 mV steps of VGS missed a separate run of the same device by 2.3% in moderate inversion. Each table header states how the corner compares with tt. At L = 2 um and VGS = 0.45 V, `sf` gives the NMOS 1.86 times and the PMOS 0.076 times the tt current, and `fs` the reverse direction, which is the opposite of the comment in the kit library.

`chavra check-tables` holds the tables to separate ngspice runs and to a hand bound. The figures below are from the run in this checkout on 2026-12-24, which `make test` repeats on every landing.

| check | limit | result |
|---|---|---|
| ID and gm of a separate one-device run, tt, W 2.5 and 5 um, L 2 um, at a grid point and in the middle of a grid cell | 1% | worst 0.82% (NMOS gm, VGS 0.425 V, VDS 0.35 V, VSB 0.15 V) |
| gm/gds, fT, the four capacitances, VT and both noise densities of a separate run at one grid point (tt, VGS 0.4 V, VDS 0.5 V), with the capacitances from AC terminal currents at 1 MHz, gds from a central difference and the noise from the total drain noise at 1 Hz and 100 MHz | 2% | worst 0.03% (PMOS cgs) |
| weak-inversion slope factor n from the peak gm/ID, input-pair sizes, every table | 1.2 to 1.7 | 1.208 (ff NMOS) to 1.571 (ff_rlow PMOS) |
| sigma of the VGS difference of 200 pairs at fixed current, seed 4093, against sqrt(2) A_VT over the root of the area | 25% | NMOS 1.221 mV against 1.220 mV, PMOS 1.572 mV against 1.722 mV |

The PMOS pair falls 8.7% short of its prediction because the kit shifts the PMOS threshold through `delvto`, which moves VSG at a fixed current by only 0.90 of the shift. An offset prediction from the coefficient alone will therefore read high for the PMOS pair.

`chavra plan` applies the method of the thesis (Koullias, Analog Comparator Design and Testing Techniques in a Linear Array Fabricated Using a Complementary Bipolar Technology, sections 2.1 to 2.2 and 4.2.4) to the locked limits and to `specs/comparator.toml`. For the first sizing, it finds the following.

| part | result |
|---|---|
| cascade | the solved half-swing delays match Table 2.3 within 0.001 for n = 1 to 10 (0.6931 at n = 1) |
| stages | for the 66 dB of `dc_gain` (A = 1995), the least delay at fixed total current is at 4 stages (98.2 tau against 101.0 at 3), beside ln(A)/2 = 3.80. The design has 3 stages. |
| budget | a half window of 1154 uV, which is 8.0 bits over a full scale of 0.6 V |
| trim | not feasible. The first-stage gm from the tt tables is 10.9 uS at 0.3 V and 12.3 uS at 0.9 V, and a range of 13.5 mV (4 sigma of the 30-sample run below) needs a unit of at least 11.1 nA, while a step of 0.8 mV allows at most 8.7 nA. |

The trim plan cannot close until the untrimmed sigma falls to about 2.25 mV, where the 9 mV aim of the range takes over from 4 sigma. The PMOS pair also runs at a gm/ID of 18 against 26 in weak inversion, so widening it would raise its gm at the same current.

## Figures of the first sizing

The sign-off benches are not built yet. The only figures of `comparator_front` that sign-off makes are DRC, LVS, extraction and area, which the whole `signoff run signoff/comparator.toml` in `.ci/run` gives at every landing.

The figures below come from schematic runs of `build/netlist/comparator.spice` with ngspice 45 on 2026-12-24, made with scripts outside the repository, so they cannot be repeated from it. They guided the first sizing, and the benches that will judge each row are listed in `signoff/pending`.

| item | condition | figure |
|---|---|---|
| supply current | tt, 27 C, icm 0.3 V to 0.9 V | 4.8 uA to 6.7 uA |
| supply current | tt, icm 0.6 V, -20 C and 85 C | 4.94 uA and 7.49 uA |
| trim range, the smaller of the two signs | tt, 27 C, icm 0.3, 0.45, 0.5, 0.55, 0.6, 0.75, 0.9 V | 10.39, 10.41, 10.33, 10.29, 10.29, 10.09, 9.65 mV |
| full-code trim shift with the code held | tt, icm 0.6 V, -20, 27, 37, 85 C | +10.63, +10.33, +10.33, +10.59 mV (negative sign within 0.06 mV of these) |
| threshold at code zero | tt, 27 C, icm 0.6 V | 0.030 mV |
| untrimmed offset, 3 sigma | 30 mismatch samples, tt, icm 0.3 and 0.9 V | 10.1 mV |
| delay after a step to 5 mV overdrive from -5 mV, 20 fF load | every corner, icm 0.3, 0.6, 0.9 V | 47 ns to 130 ns (sf, 0.6 V) |
| power-up with a 1 us and a 100 us supply ramp, 5 mV overdrive | tt, ss, ff, sf, fs | starts at each, OUT high, 5.8 uA to 6.4 uA after 300 us |

With the code held, the full-code shift moves by at most 0.30 mV of 10.33 mV between -20 C and 85 C, which is about 0.26 mV on a 9 mV trim. Before MBPU was added, the same run gave 0.68 mV. The untrimmed offset misses its row by 1.1 mV, so the input pairs must grow before that row can be met. The delay run used a smaller starting overdrive than the `delay` bench will, so its figures are not those of the `delay_5mv` row.
