* Behavioural comparator for the hold tests: a threshold of 0.3 mV with 20 uV of fast positive
* feedback through P (1 us) and 120 uV of slow negative feedback through Q (25 us). Within
* 0.1 mV of the threshold the loop relaxes OUT rail to rail, every 17 us at the threshold, and
* outside it OUT holds still. At DC the two add to 100 uV of negative feedback, so the span is
* 1.6 x 100 uV + 2.2 / 1e7 V = 160.22 uV. The supply current is 5 uA at 27 C and rises by 0.3
* percent per kelvin.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BOUT OUT VSS V = v(VDD, VSS) * (1 + tanh(1e7 * (v(INP, INN) - 0.3m + 20u * (2 * v(P, VSS) / v(VDD, VSS) - 1) - 120u * (2 * v(Q, VSS) / v(VDD, VSS) - 1)))) / 2
RP OUT P 1k
CP P VSS 1n
RQ OUT Q 1k
CQ Q VSS 25n
BSUPPLY VDD VSS I = 5u * (1 + 3m * (temper - 27))
.ends comparator
