raja-bridge calibration against offset: inputs shorted, then held 9 LSB apart either way
.include ../cells/raja_bridge.spice

* the comparator sees a held differential input as offset, so each calibration must still pick
* the trim code that the shorted inputs give
.param lsb={2*vref/1.022/1024}

* supplies through board decoupling
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 1
csupply vdd 0 100n
vreference vref_board 0 {vref}
rreference vref_board vref 1
creference vref 0 100n

* shorted, then +9 LSB, then -9 LSB, each set while reset is low
vinp inp_src 0 pwl(0 {vcm} 36.6u {vcm} 36.61u {vcm+4.5*lsb} 70.6u {vcm+4.5*lsb} 70.61u {vcm-4.5*lsb})
vinn inn_src 0 pwl(0 {vcm} 36.6u {vcm} 36.61u {vcm-4.5*lsb} 70.6u {vcm-4.5*lsb} 70.61u {vcm+4.5*lsb})
rinp inp_src inp 100
rinn inn_src inn 100

* reset two periods at power-up for the sampling switch's pump, then before each calibration;
* each calibration has 16 periods
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 499n 2u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 3.2u 0 3.201u {vdd} 36.6u {vdd} 36.601u 0 37.4u 0 37.401u {vdd} 70.6u {vdd} 70.601u 0 71.4u 0 71.401u {vdd})
rrst rst_src rst_n 50
rovr 0 trim_ovr 50
rtrim2 0 trim_in2 50
rtrim1 0 trim_in1 50
rtrim0 0 trim_in0 50

xadc vdd 0 vref inp inn clk rst_n trim_ovr trim_in2 trim_in1 trim_in0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done cal_done trim_out2 trim_out1 trim_out0 raja_bridge

.save v(clk) v(rst_n) v(cal_done) v(trim_out2) v(trim_out1) v(trim_out0) v(inp_src) v(inn_src)
.save v(xadc.subp) v(xadc.subn) v(vdd)
* steps of at most 4 ns, as in the converter bench
.tran 1n 104u 0 4n

.control
run
wrdata cal_offset.dat v(clk) v(rst_n) v(cal_done) v(trim_out2) v(trim_out1) v(trim_out0) v(inp_src) v(inn_src)
+ v(xadc.subp) v(xadc.subn) v(vdd)
.endc
.end
