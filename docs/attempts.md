# Attempts at aims not met

Each aim below is one that the design misses, with the attempts made at it and what they gave. An attempt marked as a scratch run was made with the repository's tools on a changed copy of an input, and its input is not kept. The figures of the design itself come from the runs that the design notes name.

## Predicted 3 sigma of 6 mV (`size.offset_aim_mv`)

The design reaches 7.89 mV at 0.9 V (`make size`), and the sign-off run of `make test` gives a sigma of 2.23 to 2.53 mV, which meets the 9 mV row. The stages after the first carry a third to a half of the predicted variance (`make size`), and the NMOS loads of the first stage about a quarter (`docs/design.md`, Untrimmed offset).

| attempt | result |
|---|---|
| Loads of 8 um with a cross-coupled share of 0.75 (scratch run, earlier sizing) | the predicted delay rose to about 1000 ns |
| Larger cross-coupled shares, loads 5, 3, 3 and 6, 3, 4 (`chavra size -v`) | 6.89 mV and 7.16 mV, with 604 ns and 600 ns of predicted delay against 485 ns |
| PMOS diodes and crosswise mirrors of 4 and 6 fingers (scratch run of `chavra size` with those counts in `size.mirror.nf`) | 6.68 mV at best, with 537 ns to 727 ns of predicted delay |
| Every NMOS pair that meets the match aims carried to the load search, not only the best-matched one (`make size`, `chavra size -v`) | 7.89 mV with 12 NMOS fingers, adopted, against 8.19 mV with 10 |

The first stage's gain divides every later offset, but the same gain slows the stage's recovery from the clipped start of the delay bench, and the delay aim stops it near 4. More current would help both, but the predicted supply is already 11.86 uA against a budget of 11.88 uA. The aim is left unmet until the later stages are resized for offset.

## Area estimate of 10000 um2 (`size.area_aim_um2`)

The estimate is 13486 um2 (`make size`), under the 15000 um2 limit. The bias subcircuit takes 5236 um2 of it, with RC alone 1596 um2, and the trim units of 1 um by 8 um, sized for the carry error, take 1124 um2 more than units of 1 um by 4 um would.

| attempt | result |
|---|---|
| The unit of the VBP mirrors cut from 4 um by 2 um to 2 um by 1 um (scratch run, earlier sizing) | the load currents no longer matched and every current set from VBP moved |

A smaller VBP unit needs every mirror on VBP and the reference resized together, which is left to the whole-block layout.

## Full-code trim drift of 0.05 mV

The `trim` bench of `make test` gives 0.37 mV to 0.54 mV at tt (`docs/design.md`, Trim range and step). At 0.6 V the full-code shift is 10.94 mV at 27 C, 1.3% more at -20 C and 3.9% more at 85 C, so the curve has its least near 27 C. MBPT takes a share of the multiplier current, which rises with temperature, and MBPU one of VGS(MBNC) over RC, which falls with it. Changing the two shares tilts the curve (scratch runs of the `trim` bench at tt and 0.6 V on copies of the design file with MBNT resized, each change against the run's own shift at 27 C):

| MBPT, MBPU (fingers of 4 um by 2 um) | change at -20 C | change at 85 C |
|---|---|---|
| 1, 1 (the design) | +1.3% | +3.9% |
| 1, 2 | +4.6% | +0.6% |
| 3, 4 | +2.7% | +2.5% |
| MBPT at 4 um length, MBPU 1 | +4.5% | +0.8% |

The best mix leaves about 2.6% at both ends, 0.29 mV of an 11 mV shift, against an aim of 0.45%. The 3 to 4 mix also draws about three times the reference current of the design (from its range with 21 fingers of MBNT), and the supply budget has no room for it (predicted 11.86 uA against 11.88 uA in `make size`). Reaching the aim needs a trim reference whose curvature follows that of the first-stage gm, and the design keeps its shares for now.

## Untrimmed drift of 0.1 mV per sample (T1)

The largest drift of the 40 samples in the sign-off run of `make test` is 0.65 mV at 0.3 V, and of the 500 of `make mc500` 0.77 mV at 0.9 V. No attempt aimed at the drift alone. The sizing aimed at the offset, and the drift followed it from 0.97 mV before the sizing to 0.60 mV.

## Load current within 5% with a tail diode of 16 fingers

| attempt | result |
|---|---|
| NMOS tail of 16 to 19 fingers on a diode of 16, PMOS tails of 23 to 27 fingers, NMOS pairs of 8 to 12 fingers (scratch runs of `chavra size -v`) | the load current stayed 5.1% apart at every candidate with a cross-coupled pair, because a step of one finger moves the NMOS tail by 6% |
| Tail diode of 11 fingers with an NMOS tail of 12 (`make size`) | 4.3% apart on ngspice operating points (`make check-front`), adopted |

## Thermometer decoding within the sizing's delay aim

The first thermometer netlist drew one series and parallel network for each unit, 49 switches of which 32 touched the node TS that the sign switches join to a first-stage output. In a scratch run of `chavra size -v` on that netlist the design's candidate (NMOS pair of 12 fingers) predicted 486 ns at ss_rhigh and 0.75 V, over the aim of 485 ns (3% under `delay_5mv`), where the binary array had given 480 ns. The search then chose a pair of 10 fingers with a predicted 3 sigma of 8.19 mV instead of 7.89 mV.

| attempt | result |
|---|---|
| One network a unit, 49 switches, 32 on TS (scratch run of `chavra size -v`) | 486 ns, pair of 10 fingers chosen |
| Shared series switches, and a unit's own parallel switch taken to the far side of the shared one on the same bit, 32 switches, 4 on TS (`make size`) | 481 ns, pair of 12 fingers kept, adopted |
