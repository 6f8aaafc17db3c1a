* Behavioural comparator for the offset bench tests: a latch about a threshold of 0.3 mV at 27 C
* that moves by 2 uV/K, with 0.2 mV of hysteresis from OUT fed back through Q, and a supply
* current of 5 uA at 27 C that rises by 0.3 percent per kelvin.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BOUT OUT VSS V = v(VDD, VSS) * (1 + tanh(1e7 * (v(INP, INN) - 0.3m - 2u * (temper - 27) + 0.1m * (2 * v(Q, VSS) / v(VDD, VSS) - 1)))) / 2
RQ OUT Q 1k
CQ Q VSS 1n
BSUPPLY VDD VSS I = 5u * (1 + 3m * (temper - 27))
.ends comparator
