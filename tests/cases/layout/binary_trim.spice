* the binary trim that the thermometer array replaced: MT0 to MT3 of 1, 2, 4 and 8 units
.subckt comparator_front VSS INP INN Y1 Y2 TN VTRIM T0 T1 T2 T3
XMA Y1 INP TN VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=2.0 m=8
XMB Y2 INN TN VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 L=2.0 m=4
XMT0 T0 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=1
XMT1 T1 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=2
XMT2 T2 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=4
XMT3 T3 VTRIM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=4.0 m=8
.ends comparator_front
