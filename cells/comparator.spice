* comparator
.subckt comparator INP INN RST OUTP OUTN VALID VDD VSS

* reset inverse for the latch
XRBP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating preamplifier
* long tail: nearly a switch at ss_cold with CM 0.8 V, a current limit at tt and ff_hot
* w 3 (was 1.5) pays for the latch's larger input devices below: at ss_cold, CM 0.8 V, the pair
* starts 0.8 ns sooner and TAIL is 20 mV below VDD (26 mV at w 1.5) when the latch starts, and
* the decision takes 13.4 ns (16.5 ns at w 1.5)
XTAIL TAIL RST VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* l 0.15: at l 0.25 the ss table gives 20 times less current at Vsg 0.8 V
* gm/ID 19 at ss_cold, 14 at tt, 10.5 at ff_hot (pfet tables, at the first 1.5/1 tail); w held
* by 8 fF in reset
* two fingers share the drain to halve its junction on DP and DN
XINP DP INP TAIL VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XINN DN INN TAIL VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* the tail node is reset to VSS too: the pair is then off, which keeps the input capacitance low
XRTAIL TAIL RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDP DP RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRDN DN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch
* input devices start it once DP or DN passes their threshold
* the latch must decide while DP and DN are below the pair's saturation edge, the input CM plus
* |Vtp| (about 0.7 V at CM 0.15 V, ff_hot); past it the preamplifier's gain collapses and the
* latch's own offset shows at low CM. At 2/0.3 um (nfet_01v8) DP was 0.79 V when the latch had
* moved 10 %, and 0.67 of this pair's threshold difference reached the input at CM 0.15 V
* against 0.22 at 0.75 V. Low threshold and 8/0.15 um: DP is 0.49 V there, and the two are 0.27
* and 0.26. The low-threshold device's larger mismatch coefficient is divided by that.
* w 8: the bins of w 3-5 (low threshold) and 5-7 (nfet_01v8) at l 0.15 have a negative
* mobility or Pclm at ff, 125 C; two fingers share the drain on SP or SN
XLINP SP DN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLINN SN DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLNP LP LN SP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNN LN LP SN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPP LP LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPN LN LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLP LP RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRLN LN RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSP SP RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSN SN RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
XBPP OUTP LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPN OUTP LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNP OUTN LN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNN OUTN LN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* valid
* taken from the buffered outputs so that it rises only after OUTP or OUTN has
XVP1 VM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVP2 VB OUTN VM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVN1 VB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVN2 VB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two slow inverters hold VALID back, so that OUTP is settled at the controller's registers
* before VALID clocks them
XVDP1 VD1 VB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVDN1 VD1 VB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVDP2 VD2 VD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVDN2 VD2 VD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVOP VALID VD2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVON VALID VD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
CWRSTB RSTB VSS 2f
CWTAIL TAIL VSS 1f
CWDP DP VSS 1.5f
CWDN DN VSS 1.5f
CWSP SP VSS 0.5f
CWSN SN VSS 0.5f
CWLP LP VSS 1f
CWLN LN VSS 1f
CWOUTP OUTP VSS 1f
CWOUTN OUTN VSS 1f
CWVD1 VD1 VSS 0.5f
CWVD2 VD2 VSS 0.5f
CWVALID VALID VSS 1f
.ends
