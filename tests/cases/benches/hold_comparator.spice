* Behavioural comparator for the hold tests: a clipped linear transfer of gain 1000 about a
* threshold of 0.3 mV, so a span of 0.96 mV, with a disturbance of OUT that the tests shape in
* time over the holds (none here). The supply current is 5 uA at 27 C and rises by 0.3 percent
* per kelvin.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BOUT OUT VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1000 * (v(INP, INN) - 0.3m))) + 0 * time
BSUPPLY VDD VSS I = 5u * (1 + 3m * (temper - 27))
.ends comparator
