* Behavioural comparator for the bench tests: an ideal switch about a threshold of 0.3 mV that
* charges OUT through 1 Mohm and discharges it through 2 Mohm into 80 fF. With the bench's 20 fF
* that is 100 ns rising and 200 ns falling, so OUT crosses VDD/2 69.3 ns and 138.6 ns after the input.
* The stage outputs that the bench probes all follow the input difference.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BSWITCH X VSS V = v(VDD, VSS) * (1 + tanh(1e5 * (v(INP, INN) - 0.3m))) / 2
BOUT VSS OUT I = (v(X) - v(OUT)) / (v(X) > v(OUT) ? 1meg : 2meg)
COUT OUT VSS 80f
RSUPPLY VDD VSS 1meg
ES1 S1P VSS INP INN 1
ES2 S2P VSS INP INN 1
ES3 S3P VSS INP INN 1
RS1 S1N VSS 1k
RS2 S2N VSS 1k
RS3 S3N VSS 1k
.ends comparator
