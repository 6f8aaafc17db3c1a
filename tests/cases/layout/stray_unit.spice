* a sixteenth unit, MT16, which the array of 4 bits has no place for
.subckt comparator_front VSS INP INN Y1 Y2 TN VTRIM U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 U16 H
XMA Y1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=2.0 m=8
XMB Y2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=2.0 m=4
XMT1 U1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT2 U2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT3 U3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT4 U4 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT5 U5 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT6 U6 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT7 U7 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT8 U8 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT9 U9 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT10 U10 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT11 U11 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT12 U12 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT13 U13 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT14 U14 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT15 U15 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT16 U16 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMTHA HM VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMTHB H VTRIM HM VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
.ends comparator_front
