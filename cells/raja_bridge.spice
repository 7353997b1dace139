* raja-bridge top level
.include ../rtl/sar_ctrl_cosim.spice

.subckt raja_bridge VDD VSS VREF INP INN CLK RST_N TRIM_OVR TRIM_IN2 TRIM_IN1 TRIM_IN0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE CAL_DONE TRIM_OUT2 TRIM_OUT1 TRIM_OUT0
+ input_delay=0.5n core_delay=1n output_ramp=1n

* sampling switches
XSWP INP TOPP TRACK VDD VSS bootstrap_switch
XSWN INN TOPN TRACK VDD VSS bootstrap_switch

* bridge arrays
XDAC TOPP TOPN SUBP SUBN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 TRACK_B VREF VDD VSS cdac

* comparator and bit-cycle delay
XCMP TOPP TOPN CMP_RST OUTP OUTN VALID VDD VSS comparator
XDLY DLY_IN DLY_OUT VDD VSS delay_cell

* plate drivers
XDP8 DP8 BP8 VREF VSS VDD plate_driver
XDP7 DP7 BP7 VREF VSS VDD plate_driver
XDP6 DP6 BP6 VREF VSS VDD plate_driver
XDP5 DP5 BP5 VREF VSS VDD plate_driver
XDP4 DP4 BP4 VREF VSS VDD plate_driver
XDP3 DP3 BP3 VREF VSS VDD plate_driver
XDP2 DP2 BP2 VREF VSS VDD plate_driver
XDP1 DP1 BP1 VREF VSS VDD plate_driver
XDP0 DP0 BP0 VREF VSS VDD plate_driver
XDN8 DN8 BN8 VREF VSS VDD plate_driver
XDN7 DN7 BN7 VREF VSS VDD plate_driver
XDN6 DN6 BN6 VREF VSS VDD plate_driver
XDN5 DN5 BN5 VREF VSS VDD plate_driver
XDN4 DN4 BN4 VREF VSS VDD plate_driver
XDN3 DN3 BN3 VREF VSS VDD plate_driver
XDN2 DN2 BN2 VREF VSS VDD plate_driver
XDN1 DN1 BN1 VREF VSS VDD plate_driver
XDN0 DN0 BN0 VREF VSS VDD plate_driver

* controller with its bridges; the bridge delays stand for the controller's own gates
XCTRL CLK RST_N VALID OUTP DLY_OUT TRIM_OVR TRIM_IN2 TRIM_IN1 TRIM_IN0 TRACK TRACK_B CMP_RST DLY_IN DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE CAL_DONE TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 VDD VSS sar_ctrl_cosim
+ input_delay={input_delay} core_delay={core_delay} output_ramp={output_ramp}
.ends raja_bridge
