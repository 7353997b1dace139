* plate driver
.subckt plate_driver IN OUT VREF VSS VDD
XP OUT IN VREF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ vsg = vref only: 2.2 k at ss_hot, tau 1.2 ns on 16 units
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 k at ss_hot, full vdd on the gate
.ends plate_driver
