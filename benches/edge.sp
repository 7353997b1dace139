raja-bridge edge cases: over-range inputs, a conversion cut short by CLK, fastest bridges
.include ../cells/raja_bridge.spice

* supplies through board decoupling
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 1
csupply vdd 0 100n
vreference vref_board 0 {vref}
rreference vref_board vref 1
creference vref 0 100n

* +1.4 V, -1.4 V (beyond full scale), then +0.3 V and -0.3 V
vinp inp_src 0 pwl(0 {vcm} 2.6u {vcm} 2.61u {vcm+0.7} 4.6u {vcm+0.7} 4.61u {vcm-0.7} 6.6u {vcm-0.7} 6.61u {vcm+0.15} 8.6u {vcm+0.15} 8.61u {vcm-0.15})
vinn inn_src 0 pwl(0 {vcm} 2.6u {vcm} 2.61u {vcm-0.7} 4.6u {vcm-0.7} 4.61u {vcm+0.7} 6.6u {vcm+0.7} 6.61u {vcm-0.15} 8.6u {vcm-0.15} 8.61u {vcm+0.15})
rinp inp_src inp 100
rinn inn_src inn 100

* the fifth period's conversion window is cut to 250 ns
vclk clk_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 8u 0 8.001u {vdd} 8.5u {vdd} 8.501u 0 8.75u 0 8.751u {vdd} 9.25u {vdd} 9.251u 0 10.75u 0 10.751u {vdd})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 3.2u 0 3.201u {vdd})
rrst rst_src rst_n 50
vovr trim_ovr 0 {vdd}
rtrim2 0 trim_in2 50
rtrim1 vdd trim_in1 50
rtrim0 vdd trim_in0 50

* controller bridges at their fastest: the delay-cell restart hazard is then at its worst
xadc vdd 0 vref inp inn clk rst_n trim_ovr trim_in2 trim_in1 trim_in0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cal_done trim_out2 trim_out1 trim_out0 raja_bridge
+ input_delay=10p core_delay=10p output_ramp=100p

.save v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.valid) v(xadc.dly_in) v(xadc.dly_out)
* steps of at most 4 ns, as in the converter bench: the edges that matter here are the
* controller's, which ngspice steps to itself; at tt every figure came out as with 1 ns steps
.tran 1n 11u 0 4n

.control
run
wrdata edge.dat v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xadc.valid) v(xadc.dly_in) v(xadc.dly_out)
.endc
.end
