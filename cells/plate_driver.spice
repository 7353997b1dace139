* plate driver
.subckt plate_driver IN OUT VREF VSS VDD
XP OUT IN VREF VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ vsg = vref only: 1 k at ss_hot, as the nfet, so both rails hold a plate alike against kickback
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 k at ss_hot, full vdd on the gate
.ends plate_driver
