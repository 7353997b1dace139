* plate driver
.subckt plate_driver IN OUT VREF VSS VDD
* every stage runs on VREF with its n-well on VREF, so no device's drive or body bias follows
* the supply; VDD stays a port so that the instances keep their pins, and nothing inside uses it

* input stage: IN swings 0..VDD, so its pfet is off with Vgs up to +0.8 V at IN = VDD
XP1 A IN VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate stage: swings the output gates 0..VREF, about 60 fF, in 0.3 ns at ss_cold
* the VREF pfets are off at Vgs = 0, where l = 0.15 leaks 34 nA a micron at ff_hot: l = 0.18 leaks 0.4
XP2 G A VREF VREF sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN2 G A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output: both devices get Vgs = VREF, so the hold resistances do not follow the supply; 220 to
* 450 ohm over the corners, the pull-up 1.07 times the pull-down at tt, 0.70 to 0.73 at 125 C and
* 1.76 at -40 C
XP3 OUT G VREF VREF sky130_fd_pr__pfet_01v8 w=31.2 l=0.18 nf=4 ad=4.524 as=6.786 pd=32.36 ps=48.54
XN3 OUT G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends plate_driver
