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

## Untrimmed drift of 0.1 mV per sample (T1)

The largest drift of the 40 samples in the sign-off run of `make test` is 0.60 mV at 0.3 V, and of the 500 of `make mc500` 0.77 mV at 0.9 V. No attempt aimed at the drift alone. The sizing aimed at the offset, and the drift followed it from 0.97 mV before the sizing to 0.60 mV.

## Load current within 5% with a tail diode of 16 fingers

| attempt | result |
|---|---|
| NMOS tail of 16 to 19 fingers on a diode of 16, PMOS tails of 23 to 27 fingers, NMOS pairs of 8 to 12 fingers (scratch runs of `chavra size -v`) | the load current stayed 5.1% apart at every candidate with a cross-coupled pair, because a step of one finger moves the NMOS tail by 6% |
| Tail diode of 11 fingers with an NMOS tail of 12 (`make size`) | 4.3% apart on ngspice operating points (`make check-front`), adopted |
