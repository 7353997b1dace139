plate driver: 16-unit plate settling, hold resistances at both supply ends, input charge

* supplies through board decoupling, the reference metered at the driver
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 1
csupply vdd 0 100n
vreference vref_board 0 {vref}
rreference vref_board vref_dec 1
creference vref_dec 0 100n
vmeter vref_dec vref 0

* controller stand-in: the plate falls at 40 ns and returns at 140 ns
vin in_src 0 pwl(0 0 40n 0 41n {vdd} 140n {vdd} 141n 0 240n 0)
rin in_src in 50
xdut in plate vref 0 vdd plate_driver

* the 16-unit plate and its bus
xunit1 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit2 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit3 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit4 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit5 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit6 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit7 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit8 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit9 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit10 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit11 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit12 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit13 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit14 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit15 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunit16 sub plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cbus plate 0 25f

* the sub plate's other 15 units on their held plates, the bridge into the top plate, the trim
* bank and the extracted sub-plate parasitic, as 17 units and 21 fF to ground
xrest1 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest2 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest3 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest4 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest5 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest6 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest7 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest8 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest9 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest10 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest11 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest12 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest13 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest14 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest15 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest16 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrest17 sub 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
csub sub 0 21f

* sub-plate reset as in the array: on until 30 ns, then the sub plate floats
vtrack_b track_b_src 0 pwl(0 0 30n 0 31n {vdd})
rtrack_b track_b_src track_b 50
xreset sub track_b vref_dec vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold resistances: one driver a state and a supply, its own supply, a test current at the plate
vlow vdd_low_src 0 1.62
rlow vdd_low_src vdd_low 1
vhigh vdd_high_src 0 1.98
rhigh vdd_high_src vdd_high 1
vhold vref_hold 0 {vref}
xup_low 0 up_low vref_hold 0 vdd_low plate_driver
xdown_low vdd_low down_low vref_hold 0 vdd_low plate_driver
xup_high 0 up_high vref_hold 0 vdd_high plate_driver
xdown_high vdd_high down_high vref_hold 0 vdd_high plate_driver
iup_low 0 up_low dc 0 ac 1
idown_low 0 down_low dc 0 ac 1
iup_high 0 up_high dc 0 ac 1
idown_high 0 down_high dc 0 ac 1

.control
tran 10p 240n
let supply = v(vdd_board)[0]
let half = supply/2
let band = 0.1*2*v(vref_board)[0]/1024
set half = "$&half"

* settling: the last time the plate is more than 0.1 LSB from where it ends
meas tran low find v(plate) at=139n > /dev/null
meas tran high find v(plate) at=239n > /dev/null
meas tran fall_start when v(in)=$half rise=1 > /dev/null
meas tran rise_start when v(in)=$half fall=1 > /dev/null
let falling = (time gt 40n) * (time lt 139n)
let rising = (time gt 140n) * (time lt 239n)
let fall_out = vecmax(falling * (abs(v(plate) - low) gt band) * time)
let rise_out = vecmax(rising * (abs(v(plate) - high) gt band) * time)
let settle_fall_ns = (fall_out - fall_start)*1e9
let settle_rise_ns = (rise_out - rise_start)*1e9
let settle_ns = max(settle_fall_ns, settle_rise_ns)
let plate_low_mv = low*1e3
let plate_high_error_mv = (v(vref)[length(time)-1] - high)*1e3

* charge: the input's on its rising edge, the reference's while the plate falls (the gate
* stage's charge and every shoot-through: the plate itself returns none to the reference)
meas tran input_charge integ i(vin) from=39n to=60n > /dev/null
meas tran fall_charge integ i(vmeter) from=39n to=60n > /dev/null
meas tran rise_charge integ i(vmeter) from=139n to=160n > /dev/null
let input_ff = abs(input_charge)/supply*1e15
let fall_charge_fc = abs(fall_charge)*1e15
let rise_charge_fc = abs(rise_charge)*1e15

* static reference current in each held state
meas tran current_low avg i(vmeter) from=100n to=139n > /dev/null
meas tran current_high avg i(vmeter) from=200n to=239n > /dev/null
let static_low_na = abs(current_low)*1e9
let static_high_na = abs(current_high)*1e9
print settle_ns settle_fall_ns settle_rise_ns plate_low_mv plate_high_error_mv input_ff fall_charge_fc rise_charge_fc
print static_low_na static_high_na

ac lin 1 1k 1k
let hold_up_1v62_ohm = mag(v(up_low))
let hold_down_1v62_ohm = mag(v(down_low))
let hold_up_1v98_ohm = mag(v(up_high))
let hold_down_1v98_ohm = mag(v(down_high))
let hold_ratio_1v62 = hold_up_1v62_ohm/hold_down_1v62_ohm
let hold_ratio_1v98 = hold_up_1v98_ohm/hold_down_1v98_ohm
let supply_up = hold_up_1v98_ohm/hold_up_1v62_ohm
let supply_down = hold_down_1v98_ohm/hold_down_1v62_ohm
let hold_supply_ratio = max(max(supply_up, 1/supply_up), max(supply_down, 1/supply_down))

print hold_up_1v62_ohm hold_down_1v62_ohm hold_up_1v98_ohm hold_down_1v98_ohm hold_ratio_1v62 hold_ratio_1v98
print hold_supply_ratio
.endc
.end
