* Behavioural comparator for the delay tests: the switch and 80 fF of switch_rc_comparator, whose
* resistances to OUT depend on the input common mode. COMMON is the common mode less VDD/2, and OUT
* charges through 1 Mohm times exp(COMMON / 10 mV) and discharges through 1 Mohm times
* exp(-COMMON / 10 mV). The stage outputs that the bench probes all follow the input difference.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BSWITCH X VSS V = v(VDD, VSS) * (1 + tanh(1e5 * (v(INP, INN) - 0.3m))) / 2
BCOMMON COMMON VSS V = (v(INP) + v(INN) - v(VDD, VSS)) / 2
BOUT VSS OUT I = (v(X) - v(OUT)) / (v(X) > v(OUT) ? 1meg * exp(v(COMMON) / 10m) : 1meg * exp(-v(COMMON) / 10m))
COUT OUT VSS 80f
RSUPPLY VDD VSS 1meg
ES1 S1P VSS INP INN 1
ES2 S2P VSS INP INN 1
ES3 S3P VSS INP INN 1
RS1 S1N VSS 1k
RS2 S2N VSS 1k
RS3 S3N VSS 1k
.ends comparator
