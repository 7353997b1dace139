* delay cell
.subckt delay_cell IN OUT VDD VSS

* rc ramp
* the ramp falls through a poly resistor, so t_d = R C ln(VDD / trip) follows neither supply
* nor the transistors; a rail-gated starve device gave 17-73 ns over the range
XPRAMP RAMP IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets 206 fF within the 2 ns restart gap at ss_cold
XNRAMP RAMP IN TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRAMP1 TAIL SEGMENT1 VSS sky130_fd_pr__res_high_po w=0.35 l=15  $ ten 15 um pieces, about 160 kohm
XRAMP2 SEGMENT1 SEGMENT2 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP3 SEGMENT2 SEGMENT3 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP4 SEGMENT3 SEGMENT4 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP5 SEGMENT4 SEGMENT5 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP6 SEGMENT5 SEGMENT6 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP7 SEGMENT6 SEGMENT7 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP8 SEGMENT7 SEGMENT8 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP9 SEGMENT8 SEGMENT9 VSS sky130_fd_pr__res_high_po w=0.35 l=15
XRAMP10 SEGMENT9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15
XCRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 206 fF

* low and high threshold detectors
* the low trip sits at 0.31-0.46 VDD over the range (0.31 at slow, -40 C, 1.62 V), the largest
* term in the delay's spread after R and C
XPLOW LOWB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
XNLOW LOWB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
