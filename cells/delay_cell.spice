* delay cell
.subckt delay_cell IN OUT VDD VSS

* starved ramp
XPRAMP RAMP IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ resets the ramp node in about 0.3 ns
XNRAMP RAMP IN STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSTARVE1 STARVE VDD STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ gates on the rail, about 2 uA at tt from the gm/id table
XNSTARVE2 STACK VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series: the kit bins stop at l=20
XCRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3  $ 59 fF sets t_d with the starve current

* low and high threshold detectors
XPLOW LOWB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, trips near 0.35 vdd
XNLOW LOWB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHIGH HIGHB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong pull-up, trips near 0.75 vdd
XNHIGH HIGHB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPHINV HIGH HIGHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNHINV HIGH HIGHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor latch: set below the low threshold, cleared only once the ramp is back above the high one
XPQ1 QA HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQ2 LATCH QB QA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQ1 LATCH HIGH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQ2 LATCH QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ3 QC LOWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPQ4 QB LATCH QC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNQ3 QB LOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNQ4 QB LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffer
XPOUT OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNOUT OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends delay_cell
