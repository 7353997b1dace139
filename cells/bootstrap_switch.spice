* bootstrapped sampling switch
.subckt bootstrap_switch VIN VOUT TRACK VDD VSS

* clock phases
* track_b works the gate stack first; track_d pulls the pass gate down once stack_mid is back
* at VDD; track_e holds boot_bottom at VSS until then, and track_f starts the recharge last
Xinv_b_p track_b TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinv_b_n track_b TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv_d_p track_d track_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinv_d_n track_d track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv_e_p track_e track_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinv_e_n track_e track_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv_f_p track_f track_e VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xinv_f_n track_f track_e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the delay comes from a capacitor, not from long inverters: the channel of a long inverter
* couples its input edge into its output and drove the clock nodes 0.2 V past the rails
Xdelay_e track_e VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* edge slowing
* a fast track_b edge kicked stack_mid 61 mV past VDD through the stack's gates at 1.98 V;
* 3x3 um slowed the stack at 1.62 V until stack_top held 1.93 V
Xdelay_b track_b VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* pump clock, high only while off and after track_f has fallen
Xnor_p1 nor_mid TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xnor_p2 pump_drive track_f nor_mid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xnor_n1 pump_drive TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnor_n2 pump_drive track_f VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor_mid rises with the TRACK fall and lifted track_f 50 mV past VDD through Xnor_p2's gate
Xdelay_f track_f VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* sampling switch
* a full-scale step settles to 0.1 LSB in 12-30 ns over corners, so the width is set by charge
* injection and the top plate's 3 fF, not by settling
Xmain VIN gate VOUT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* bootstrap capacitor
* 6x6 um, about 76 fF, leaves 0.8-0.9 VDD across the main switch after sharing with the gate
* side; a larger one raises the stress on stack_top and on the main switch during a full-scale
* step (1.83 and 1.77 V at worst), a smaller one costs on-resistance at ss_cold
Xboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xsample VIN gate boot_bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclear_early boot_bottom track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xclear_late boot_bottom track_e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* recharge from a doubler
* an nfet charges boot_top, so no well has to follow a node that swings both above and below VDD
Xrecharge VDD pump_a boot_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpump_a VDD pump_b pump_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpump_b VDD pump_a pump_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* start both pump nodes near VDD - Vt: from zero, pump_b was boosted while pump_a sat
* below VDD, and the first cycles put 2.09 V across Xpump_a's gate
Xprecharge_a VDD VDD pump_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xprecharge_b VDD VDD pump_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcap_a pump_a pump_drive sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcap_b pump_b track_d sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* gate pass
* the long pass device charges the gate over a few ns so that the top plate can follow a
* full-scale step; with l=0.15 the gate-to-plate voltage reached 2.5 V
Xpass gate pass_gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_on pass_gate gate boot_bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_start pass_gate track_d boot_bottom VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xpass_off pass_gate gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4x4 um: holds pass_gate to boot_bottom against the gate's fall at turn-off (0.14 V below
* VSS with 2x2); tied to VSS instead, the bootstrap never engages
Xpass_hold pass_gate boot_bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gate discharge stack
* stack_mid sits at VDD while tracking, so stack_top never holds more than VIN across it
Xstack_top gate VDD stack_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xstack_bottom stack_mid track_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xstack_hold stack_mid track_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ refills stack_cap before the gate rises
* holds stack_mid up while the gate starts to fall; without it stack_mid fell first and
* stack_top held 1.84-1.93 V at 1.62 V
Xstack_cap stack_mid VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
