* Behavioural comparator for the trim bench tests: gain 1000 about a threshold of 0.3 mV, which
* each trim code moves by 0.6 mV. TRIM4 high raises it, and a carry term adds to codes of 8 and up.
* CAL moves it by 0.3 mV against the trim sign. The step does not move with temperature, and the
* supply current does.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BSIGN SIGN VSS V = u(v(TRIM4, VSS) - 0.6)
BMAG MAG VSS V = 8 * u(v(TRIM3, VSS) - 0.6) + 4 * u(v(TRIM2, VSS) - 0.6) + 2 * u(v(TRIM1, VSS) - 0.6) + u(v(TRIM0, VSS) - 0.6)
BCARRY CARRY VSS V = 0.0m * u(v(TRIM3, VSS) - 0.6)
BSCALE SCALE VSS V = 1 + 0.0 * (temper - 27)
BCAL HALF VSS V = 0.3m * u(v(CAL, VSS) - 0.6) * (1 - 2 * v(SIGN))
BSHIFT SHIFT VSS V = v(SCALE) * (0.6m * v(SIGN) * v(MAG) - 0.6m * (1 - v(SIGN)) * v(MAG) + (2 * v(SIGN) - 1) * v(CARRY)) + v(HALF)
BOUT OUT VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1000 * (v(INP, INN) - 0.3m - v(SHIFT))))
BSUPPLY VDD VSS I = 5u * (1 + 0.003 * (temper - 27))
.ends comparator
