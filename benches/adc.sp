raja-bridge conversion bench: untrimmed pass, reset, calibration, trimmed pass, the 512 carry
.include ../cells/raja_bridge.spice

* the converter's own full scale (gain 1.022 at tt). The inputs lie 136 codes apart, so their
* places in the 64-code period of the carry error step by 8 codes and cover it evenly; at 131
* codes (eight inputs over exactly 0.9 of full scale) every input sits at the same place
.param fs={vref/1.022}
.param spacing={136*2*fs/1024}
.param x0={-3.5*spacing} x1={-2.5*spacing} x2={-1.5*spacing} x3={-0.5*spacing}
.param x4={0.5*spacing} x5={1.5*spacing} x6={2.5*spacing} x7={3.5*spacing}

* supplies through board decoupling, metered at the pins
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd_dec 1
csupply vdd_dec 0 100n
vmeter_vdd vdd_dec vdd 0
vreference vref_board 0 {vref}
rreference vref_board vref_dec 1
creference vref_dec 0 100n
vmeter_vref vref_dec vref 0

* one differential input for the untrimmed and trimmed passes, held at zero through calibration
* (which may take all 16 periods); the trimmed pass starts with the period after that
vbase base 0 pwl(0 0 2.60u 0 2.61u {x0} 4.60u {x0} 4.61u {x1} 6.60u {x1} 6.61u {x2} 8.60u {x2} 8.61u {x3}
+ 10.60u {x3} 10.61u {x4} 12.60u {x4} 12.61u {x5} 14.60u {x5} 14.61u {x6} 16.60u {x6} 16.61u {x7}
+ 18.60u {x7} 18.61u 0 50.60u 0 50.61u {x0} 52.60u {x0} 52.61u {x1} 54.60u {x1} 54.61u {x2} 56.60u {x2}
+ 56.61u {x3} 58.60u {x3} 58.61u {x4} 60.60u {x4} 60.61u {x5} 62.60u {x5} 62.61u {x6} 64.60u {x6}
+ 64.61u {x7} 66.60u {x7} 66.61u 0)

* servo on the 511 to 512 carry, after trim: seven conversions from zero input, each moving the
* input down when its sign decision was 1 and up when it was 0, by 8 LSB halved each time, during
* the next track phase while D9 still holds that code; 1 F integrates the steps
.param step={2*fs/1024/110n}
vsteps steps 0 pwl(0 0 70.05u 0 70.06u {8*step} 70.16u {8*step} 70.17u 0 72.05u 0 72.06u {4*step}
+ 72.16u {4*step} 72.17u 0 74.05u 0 74.06u {2*step} 74.16u {2*step} 74.17u 0 76.05u 0 76.06u {step}
+ 76.16u {step} 76.17u 0 78.05u 0 78.06u {step/2} 78.16u {step/2} 78.17u 0 80.05u 0 80.06u {step/4}
+ 80.16u {step/4} 80.17u 0 82.05u 0 82.06u {step/8} 82.16u {step/8} 82.17u 0)
bservo 0 servo i=v(steps)*(v(d9) > {vdd/2} ? -1 : 1)
cservo servo 0 1
rservo servo 0 1e12

* then a ramp across the carry, 0.25 LSB a conversion from 3.25 LSB below to 3.25 LSB above it
.param lsb={2*fs/1024}
vstair stair 0 pwl(0 0 82.2u 0 82.3u {-3.275*lsb} 136u {3.4375*lsb})

* inputs from a 100 ohm source, each side at vcm plus or minus half the differential input
binp inp_src 0 v={vcm}+0.5*(v(base)+v(servo)+v(stair))
binn inn_src 0 v={vcm}-0.5*(v(base)+v(servo)+v(stair))
rinp inp_src inp 100
rinn inn_src inn 100

* clock, reset and trim override; reset holds two periods because the sampling switch's
* pump needs them after power-up
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 2u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 3.2u 0 3.201u {vdd} 20.6u {vdd} 20.601u 0 21.4u 0 21.401u {vdd})
rrst rst_src rst_n 50
vovr ovr_src 0 pwl(0 {vdd} 20.7u {vdd} 20.701u 0)
rovr ovr_src trim_ovr 50
rtrim2 0 trim_in2 50
rtrim1 0 trim_in1 50
rtrim0 0 trim_in0 50

xadc vdd 0 vref inp inn clk rst_n trim_ovr trim_in2 trim_in1 trim_in0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cal_done trim_out2 trim_out1 trim_out0 raja_bridge

.save v(clk) v(rst_n) v(done) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(trim_out2) v(trim_out1) v(trim_out0) v(inp_src) v(inn_src) v(xadc.topp) v(xadc.topn) v(xadc.dly_out)
.save i(vmeter_vdd) i(vmeter_vref) v(vdd) v(vref)
.save v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(xadc.bp0)
.save v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5) v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
.save v(xadc.trim2) v(xadc.trim1) v(xadc.trim0) v(xadc.outp) v(xadc.valid)
* only the runs with mismatch go on past the trimmed pass to the carry: without it the comparator
* has no offset to move, and the ramp doubles the run
* steps of at most 4 ns: between the bit cycles 1 ns steps were 40 % of the points; at tt the codes,
* flip steps and offsets came out the same with 1 and 4 ns, and the power 7.099 against 7.106 uW
.tran 1n {68u + 68u*MC_MM_SWITCH} 0 4n

.control
run
wrdata adc.dat v(clk) v(rst_n) v(done) v(cal_done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(trim_out2) v(trim_out1) v(trim_out0) v(inp_src) v(inn_src) v(xadc.topp) v(xadc.topn) v(xadc.dly_out) i(vmeter_vdd) i(vmeter_vref) v(vdd) v(vref)
+ v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(xadc.bp0)
+ v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5) v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
+ v(xadc.trim2) v(xadc.trim1) v(xadc.trim0) v(xadc.outp) v(xadc.valid)

* this sample's capacitors and junctions, which the post step reads by device name
show c : capacitance > caps.txt
show m : capbd capbs > devices.txt
.endc
.end
