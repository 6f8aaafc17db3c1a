* Behavioural comparator for the bench tests: a clipped linear transfer of gain 1000 about a
* threshold of 0.3 mV, and a supply current of 5 uA with a 2 uA peak at the threshold.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BOUT OUT VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1000 * (v(INP, INN) - 0.3m)))
BSUPPLY VDD VSS I = 5u + 2u / (1 + ((v(INP, INN) - 0.3m) / 0.1m) ^ 2)
.ends comparator
