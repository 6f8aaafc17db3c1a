* Behavioural comparator for the trimmed bench tests: gain 1000 about a threshold of -4.4 mV at
* 27 C, which each unit of the trim magnitude moves by 0.9 mV, up with TRIM4 high. CAL takes half a
* unit off the magnitude, so it moves the threshold half a step against the trim. Q feeds OUT back
* for hysteresis (none here), and the supply current of 5 uA rises by 0.3 percent per kelvin.
* LOOP adds, at the codes that GATE selects (none here), 1 mV of fast positive feedback through P
* (0.1 us) and 1.3 mV of slow negative feedback through S (10 us). The gain of 1000 needs 0.6 mV to
* hold OUT at a rail, so at those codes OUT relaxes rail to rail within 0.9 mV of the threshold.
* KICK adds a disturbance of OUT that the tests shape in time (none here).
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BSIGN SIGN VSS V = u(v(TRIM4, VSS) - 0.6)
BMAG MAG VSS V = 8 * u(v(TRIM3, VSS) - 0.6) + 4 * u(v(TRIM2, VSS) - 0.6) + 2 * u(v(TRIM1, VSS) - 0.6) + u(v(TRIM0, VSS) - 0.6)
BCAL HALF VSS V = 0.5 * u(v(CAL, VSS) - 0.6)
BSHIFT SHIFT VSS V = 0.9m * (2 * v(SIGN) - 1) * (v(MAG) - v(HALF))
BTHRESHOLD THRESHOLD VSS V = -4.4m + 0 * (temper - 27) + v(SHIFT)
BGATE GATE VSS V = 0
BKICK KICK VSS V = 0
BLOOP LOOP VSS V = v(GATE) * (1m * (2 * v(P, VSS) / v(VDD, VSS) - 1) - 1.3m * (2 * v(S, VSS) / v(VDD, VSS) - 1))
BOUT OUT VSS V = max(0, min(v(VDD, VSS), v(VDD, VSS) / 2 + 1000 * (v(INP, INN) - v(THRESHOLD) + 0m * (2 * v(Q, VSS) / v(VDD, VSS) - 1) + v(LOOP)))) + v(KICK)
RQ OUT Q 1k
CQ Q VSS 1n
RP OUT P 1k
CP P VSS 100p
RS OUT S 1k
CS S VSS 10n
BSUPPLY VDD VSS I = 5u * (1 + 3m * (temper - 27))
.ends comparator
