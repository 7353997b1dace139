bootstrap switch: settling, hold leakage, supply power and device stress
.param period={1/fsample}
.param ctop={16*2*(4+0.15)*(4+0.15)*1e-15}
.param ktop={ctop/(ctop+14.5e-15)}
.param drop_full={1.2/ktop}
.param drop_half={0.6/ktop}

* supply and clock
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 100n
vtrack track_source 0 pulse(0 {vdd} 0 1n 1n {0.25*period-1n} {period})
rtrack track_source track 50

* input: warm-up, 0.15, 1.35, 0.15, 0.75, 0.75
vinput input_source 0 pwl(0 0.75 1.95u 0.75 1.951u 0.15 3.95u 0.15 3.951u 1.35
+ 5.95u 1.35 5.951u 0.15 7.95u 0.15 7.951u 0.75)
rinput input_source vin 100

* bottom plates: the top plate is pushed to 0.15 V after the 1.35 V and 0.75 V samples, as at the
* end of a conversion; the first returns before the next track, the second with it
vbottom bottom_source 0 pwl(0 {vref} 4.52u {vref} 4.521u {vref-drop_full} 5.95u {vref-drop_full}
+ 5.951u {vref} 8.52u {vref} 8.521u {vref-drop_half} 10u {vref-drop_half} 10.001u {vref})
rbottom bottom_source bottom 10

xsw vin vout track vdd 0 bootstrap_switch
vmeter vout top 0

* top plate: 15 units and the bridge, comparator input, wiring
ccomparator top 0 8f
cwiring top 0 6f
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc10 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc11 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc12 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc13 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc14 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc15 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc16 top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.tran 0.05n 12u

.control
run

* tracking error 400 ns after each track edge
meas tran top_step_down1 find v(top) at=2.4005u
meas tran top_step_up2 find v(top) at=4.4005u
meas tran top_step_down2 find v(top) at=6.4005u
meas tran top_step_up1 find v(top) at=8.4005u
meas tran top_settled find v(top) at=10.4005u
meas tran band_up when v(top)=1.349766 rise=last from=4.0005u to=4.4005u
meas tran band_down when v(top)=0.150234 fall=last from=6.0005u to=6.4005u

* held values before the plates move
meas tran held_low find v(top) at=3.9u
meas tran held_high find v(top) at=4.51u
meas tran held_mid find v(top) at=8.51u

* leakage into the top plate at VIN 1.35 V, plate at 0.15 V
meas tran leak avg i(vmeter) from=5.0u to=5.9u
meas tran leak_top find v(top) at=5.5u

meas tran supply_current avg i(vsupply) from=10u to=12u

let window = time ge 2u
define across(a, b) vecmax(abs(a - b) * window)
define below(a, b) vecmax((b - a) * window)
define max(a, b) ((a ge b) * a + (a lt b) * b)
define min(a, b) ((a le b) * a + (a gt b) * b)

let e1 = abs(top_step_down1 - 0.15)
let e2 = abs(top_step_up2 - 1.35)
let e3 = abs(top_step_down2 - 0.15)
let e4 = abs(top_step_up1 - 0.75)
let e5 = abs(top_settled - 0.75)
let settle_error_lsb = max(max(max(e1, e2), max(e3, e4)), e5) / (2 * 1.2 / 1024)
let settle_time_ns = max(band_up - 4.0005e-6, band_down - 6.0005e-6) * 1e9
let held_error_low = held_low - 0.15
let held_error_mid = held_mid - 0.75
let held_error_high = held_high - 1.35
let held_error_span_lsb = (max(max(held_error_low, held_error_mid), held_error_high)
+ - min(min(held_error_low, held_error_mid), held_error_high)) / (2 * 1.2 / 1024)
let off_current_na = abs(leak) * 1e9
let off_top_v = leak_top
let supply_v = v(supply)[0]
let power_uw = -2 * supply_current * supply_v * 1e6

* every device: gate-source, gate-drain, drain-source
let inv_b_p_gs = across(v(track), v(vdd))
let inv_b_p_gd = across(v(track), v(xsw.track_b))
let inv_b_p_ds = across(v(xsw.track_b), v(vdd))
let inv_b_n_gs = across(v(track), 0)
let inv_b_n_ds = across(v(xsw.track_b), 0)
let inv_d_p_gs = across(v(xsw.track_b), v(vdd))
let inv_d_p_gd = across(v(xsw.track_b), v(xsw.track_d))
let inv_d_p_ds = across(v(xsw.track_d), v(vdd))
let inv_d_n_gs = across(v(xsw.track_b), 0)
let inv_d_n_ds = across(v(xsw.track_d), 0)
let inv_e_p_gs = across(v(xsw.track_d), v(vdd))
let inv_e_p_gd = across(v(xsw.track_d), v(xsw.track_e))
let inv_e_p_ds = across(v(xsw.track_e), v(vdd))
let inv_e_n_gs = across(v(xsw.track_d), 0)
let inv_e_n_ds = across(v(xsw.track_e), 0)
let inv_f_p_gs = across(v(xsw.track_e), v(vdd))
let inv_f_p_gd = across(v(xsw.track_e), v(xsw.track_f))
let inv_f_p_ds = across(v(xsw.track_f), v(vdd))
let inv_f_n_gs = across(v(xsw.track_e), 0)
let inv_f_n_ds = across(v(xsw.track_f), 0)
let nor_p1_gd = across(v(track), v(xsw.nor_mid))
let nor_p1_ds = across(v(xsw.nor_mid), v(vdd))
let nor_p2_gs = across(v(xsw.track_f), v(xsw.nor_mid))
let nor_p2_gd = across(v(xsw.track_f), v(xsw.pump_drive))
let nor_p2_ds = across(v(xsw.pump_drive), v(xsw.nor_mid))
let nor_n1_gd = across(v(track), v(xsw.pump_drive))
let nor_n1_ds = across(v(xsw.pump_drive), 0)
let nor_n2_gs = across(v(xsw.track_f), 0)
let nor_n2_gd = across(v(xsw.track_f), v(xsw.pump_drive))
let main_gs = across(v(xsw.gate), v(vout))
let main_gd = across(v(xsw.gate), v(vin))
let main_ds = across(v(vin), v(vout))
let sample_gs = across(v(xsw.gate), v(xsw.boot_bottom))
let sample_gd = across(v(xsw.gate), v(vin))
let sample_ds = across(v(vin), v(xsw.boot_bottom))
let clear_early_gs = across(v(xsw.track_b), 0)
let clear_early_gd = across(v(xsw.track_b), v(xsw.boot_bottom))
let clear_early_ds = across(v(xsw.boot_bottom), 0)
let clear_late_gs = across(v(xsw.track_e), 0)
let clear_late_gd = across(v(xsw.track_e), v(xsw.boot_bottom))
let recharge_gs = across(v(xsw.pump_a), v(xsw.boot_top))
let recharge_gd = across(v(xsw.pump_a), v(vdd))
let recharge_ds = across(v(vdd), v(xsw.boot_top))
let pump_a_gs = across(v(xsw.pump_b), v(xsw.pump_a))
let pump_a_gd = across(v(xsw.pump_b), v(vdd))
let pump_a_ds = across(v(vdd), v(xsw.pump_a))
let pump_b_gs = across(v(xsw.pump_a), v(xsw.pump_b))
let pump_b_gd = across(v(xsw.pump_a), v(vdd))
let pump_b_ds = across(v(vdd), v(xsw.pump_b))
let precharge_a_gs = across(v(vdd), v(xsw.pump_a))
let precharge_a_ds = precharge_a_gs
let precharge_b_gs = across(v(vdd), v(xsw.pump_b))
let precharge_b_ds = precharge_b_gs
let pass_gs = across(v(xsw.pass_gate), v(xsw.boot_top))
let pass_gd = across(v(xsw.pass_gate), v(xsw.gate))
let pass_ds = across(v(xsw.gate), v(xsw.boot_top))
let pass_on_gs = across(v(xsw.gate), v(xsw.boot_bottom))
let pass_on_gd = across(v(xsw.gate), v(xsw.pass_gate))
let pass_on_ds = across(v(xsw.pass_gate), v(xsw.boot_bottom))
let pass_start_gs = across(v(xsw.track_d), v(xsw.boot_bottom))
let pass_start_gd = across(v(xsw.track_d), v(xsw.pass_gate))
let pass_off_gs = across(v(xsw.gate), v(xsw.boot_top))
let pass_off_gd = across(v(xsw.gate), v(xsw.pass_gate))
let pass_off_ds = across(v(xsw.pass_gate), v(xsw.boot_top))
let stack_top_gs = across(v(vdd), v(xsw.stack_mid))
let stack_top_gd = across(v(vdd), v(xsw.gate))
let stack_top_ds = across(v(xsw.gate), v(xsw.stack_mid))
let stack_bottom_gs = across(v(xsw.track_b), 0)
let stack_bottom_gd = across(v(xsw.track_b), v(xsw.stack_mid))
let stack_bottom_ds = across(v(xsw.stack_mid), 0)
let stack_hold_gs = across(v(xsw.track_b), v(vdd))
let stack_hold_gd = across(v(xsw.track_b), v(xsw.stack_mid))

let vmax_gs_v = max(max(max(max(inv_b_p_gs, inv_b_n_gs), max(inv_d_p_gs, inv_d_n_gs)),
+ max(max(inv_e_p_gs, inv_e_n_gs), max(inv_f_p_gs, inv_f_n_gs))),
+ max(max(max(nor_p2_gs, nor_n2_gs), max(main_gs, sample_gs)),
+ max(max(max(clear_early_gs, clear_late_gs), max(recharge_gs, pump_a_gs)),
+ max(max(max(pump_b_gs, pass_gs), max(pass_on_gs, pass_start_gs)),
+ max(max(max(pass_off_gs, stack_top_gs), max(stack_bottom_gs, stack_hold_gs)),
+ max(precharge_a_gs, precharge_b_gs))))))
let vmax_gd_v = max(max(max(max(inv_b_p_gd, inv_d_p_gd), max(inv_e_p_gd, inv_f_p_gd)),
+ max(max(nor_p1_gd, nor_p2_gd), max(nor_n1_gd, nor_n2_gd))),
+ max(max(max(main_gd, sample_gd), max(clear_early_gd, clear_late_gd)),
+ max(max(max(recharge_gd, pump_a_gd), max(pump_b_gd, pass_gd)),
+ max(max(max(pass_on_gd, pass_start_gd), max(pass_off_gd, stack_top_gd)),
+ max(stack_bottom_gd, stack_hold_gd)))))
let vmax_ds_v = max(max(max(max(inv_b_p_ds, inv_b_n_ds), max(inv_d_p_ds, inv_d_n_ds)),
+ max(max(inv_e_p_ds, inv_e_n_ds), max(inv_f_p_ds, inv_f_n_ds))),
+ max(max(max(nor_p1_ds, nor_p2_ds), max(nor_n1_ds, main_ds)),
+ max(max(max(sample_ds, clear_early_ds), max(recharge_ds, pump_a_ds)),
+ max(max(max(pump_b_ds, pass_ds), max(pass_on_ds, pass_off_ds)),
+ max(max(stack_top_ds, stack_bottom_ds), max(precharge_a_ds, precharge_b_ds))))))
let vmax_over_supply_v = max(max(vmax_gs_v, vmax_gd_v), vmax_ds_v) - supply_v

* junctions: nfet diffusions against the substrate, pfet diffusions against their wells, and
* the boot_top well against the substrate; positive is forward
let fwd_substrate = max(max(max(max(below(v(xsw.track_b), 0), below(v(xsw.track_d), 0)),
+ max(below(v(xsw.track_e), 0), below(v(xsw.track_f), 0))),
+ max(max(below(v(xsw.pump_drive), 0), below(v(vin), 0)),
+ max(below(v(vout), 0), below(v(xsw.boot_top), 0)))),
+ max(max(below(v(xsw.pump_a), 0), below(v(xsw.pump_b), 0)),
+ max(below(v(xsw.stack_mid), 0), below(v(xsw.gate), 0))))
let junction_fwd_boot_bottom_v = below(v(xsw.boot_bottom), 0)
let junction_fwd_pass_gate_v = max(below(v(xsw.pass_gate), 0),
+ below(v(xsw.boot_top), v(xsw.pass_gate)))
let junction_fwd_gate_v = below(v(xsw.boot_top), v(xsw.gate))
let fwd_supply_well = max(max(max(below(v(vdd), v(xsw.track_b)), below(v(vdd), v(xsw.track_d))),
+ max(below(v(vdd), v(xsw.track_e)), below(v(vdd), v(xsw.track_f)))),
+ max(max(below(v(vdd), v(xsw.nor_mid)), below(v(vdd), v(xsw.pump_drive))),
+ below(v(vdd), v(xsw.stack_mid))))
let junction_fwd_clock_v = max(fwd_supply_well, max(max(below(v(xsw.track_b), 0),
+ below(v(xsw.track_d), 0)), max(max(below(v(xsw.track_e), 0), below(v(xsw.track_f), 0)),
+ below(v(xsw.pump_drive), 0))))
let vmax_junction_fwd_v = max(max(fwd_substrate, fwd_supply_well),
+ max(max(junction_fwd_boot_bottom_v, junction_fwd_pass_gate_v), junction_fwd_gate_v))

print settle_error_lsb settle_time_ns off_current_na off_top_v power_uw held_error_span_lsb
print vmax_gs_v vmax_gd_v vmax_ds_v vmax_over_supply_v vmax_junction_fwd_v
print junction_fwd_boot_bottom_v junction_fwd_pass_gate_v junction_fwd_gate_v junction_fwd_clock_v
let vmax_main_gs_v = main_gs
let vmax_main_gd_v = main_gd
let vmax_sample_gs_v = sample_gs
let vmax_stack_top_ds_v = stack_top_ds
let vmax_stack_top_gd_v = stack_top_gd
let vmax_pass_gd_v = pass_gd
let vmax_recharge_gs_v = recharge_gs
let vmax_pump_a_gs_v = pump_a_gs
let vmax_pump_b_gs_v = pump_b_gs
print vmax_main_gs_v vmax_main_gd_v vmax_sample_gs_v vmax_stack_top_ds_v vmax_stack_top_gd_v
print vmax_pass_gd_v vmax_recharge_gs_v vmax_pump_a_gs_v vmax_pump_b_gs_v
.endc
.end
