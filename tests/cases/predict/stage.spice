* One PMOS pair on a resistor tail into NMOS diode loads, the stage of the gain test of chavra predict
.subckt stage VDD VSS INP INN OUT
XRT_0 VDD RT_1 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_1 RT_1 RT_2 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_2 RT_2 RT_3 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_3 RT_3 RT_4 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_4 RT_4 RT_5 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_5 RT_5 RT_6 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_6 RT_6 RT_7 VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XRT_7 RT_7 ST VSS sky130_fd_pr__res_high_po W=0.35 L=44.0 mult=1
XMP1 OUTN INP ST VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=1.0 m=2 mult=2
XMP2 OUT INN ST VDD sky130_fd_pr__pfet_01v8_lvt W=4.0 L=1.0 m=2 mult=2
XMD1 OUTN OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1 mult=1
XMD2 OUT OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1 mult=1
.ends stage
