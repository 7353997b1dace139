delay cell bench
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 1
csupply vdd 0 100n
vin in_src 0 pulse(0 {vdd} 100n 1n 1n 200n 400n)
rin in_src in 50
vmeter vdd vdd_dut 0
xdut in out vdd_dut 0 delay_cell
cload out 0 5f

* a restart 2 ns after the output falls, as a fast comparator would give
* high for 200 ns, so that a delay past the 100 ns limit is still measured
vfast fast_src 0 pwl(0 0 900n 0 901n {vdd} 1100n {vdd} 1101n 0 1103n 0 1104n {vdd} 1400n {vdd} 1401n 0)
rfast fast_src fast 50
xfast fast fout vdd 0 delay_cell
cfast fout 0 5f

.tran 0.05n 1500n
.control
run
let half = v(vdd)[0]/2
meas tran td_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran td_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran td_first trig v(fast) val=$&half rise=1 targ v(fout) val=$&half rise=1
meas tran td_restart trig v(fast) val=$&half rise=2 targ v(fout) val=$&half rise=2
meas tran idd_idle avg i(vmeter) from=380n to=399n
let t_rise = td_rise*1e9
let t_fall = td_fall*1e9
let restart_ratio = td_restart/td_first
let static_uw = idd_idle*1e6*v(vdd)[0]
echo "td_ns = $&t_rise"
echo "reset_ns = $&t_fall"
echo "restart_ratio = $&restart_ratio"
echo "static_uw = $&static_uw"
.endc
.end
