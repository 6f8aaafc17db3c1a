* Behavioural comparator for the offset bench tests: a threshold of 0.3 mV that trails a moving
* input. The input difference drives a 1 ms high-pass (1 uF into 1 kohm) and the threshold moves
* by 98 times its output, so a ramp crosses 98 ms times its rate past the dc threshold. The
* supply current is 5 uA at 27 C and rises by 0.3 percent per kelvin.
.subckt comparator VDD VSS INP INN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
BIN DIN VSS V = v(INP, INN)
CHP DIN H 1u
RHP H VSS 1k
BOUT OUT VSS V = v(VDD, VSS) * (1 + tanh(1e6 * (v(INP, INN) - 0.3m - 98 * v(H, VSS)))) / 2
BSUPPLY VDD VSS I = 5u * (1 + 3m * (temper - 27))
.ends comparator
