* plate driver
.subckt plate_driver IN OUT VREF VSS VDD
XP OUT IN VREF VDD sky130_fd_pr__pfet_01v8 w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58  $ vsg = vref only: 330 ohm at ss_hot, as the nfet
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 330 ohm at ss_hot; a 16-unit plate holds within 0.2 ns against the comparator's kickback
.ends plate_driver
