* small converter for the flip-step tests, one capacitor a bit, written by tests/cases/make_flip_cases.py
.subckt cdac TOPP TOPN SUBP SUBN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 TRACK_B VREF VDD VSS
XPM8 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPM7 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPM6 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPM5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPBR SUBP TOPP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS4 SUBP BP4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS3 SUBP BP3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS2 SUBP BP2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS1 SUBP BP1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPS0 SUBP BP0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XPT2 SUBP TP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPN2 TP2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 SUBP TP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPN1 TP1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT0 SUBP TP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XPN0 TP0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CPTOP TOPP VSS 10f
CPSUB SUBP VSS 5f
XNM8 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNM7 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNM6 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNM5 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNBR SUBN TOPN sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS4 SUBN BN4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS3 SUBN BN3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS2 SUBN BN2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS1 SUBN BN1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNS0 SUBN BN0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XNT2 SUBN TN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XNN2 TN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNT1 SUBN TN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XNN1 TN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNT0 SUBN TN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XNN0 TN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
CNTOP TOPN VSS 10f
CNSUB SUBN VSS 5f
.ends cdac

.subckt bootstrap_switch VIN VOUT TRACK VDD VSS
XMAIN VIN GATE VOUT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
.ends

.subckt raja_bridge VDD VSS VREF INP INN
XSWP INP TOPP TRACK VDD VSS bootstrap_switch
XSWN INN TOPN TRACK VDD VSS bootstrap_switch
XDAC TOPP TOPN SUBP SUBN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 TRACK_B VREF VDD VSS cdac
.ends raja_bridge
