top-plate droop over one conversion at full-scale input
.param period={1/fsample}
.param track_high={0.25*period}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 100n
vreference reference 0 {vref}
rreference reference vref 1
creference vref 0 100n

* inputs at full scale
vinp inp_source 0 {vcm+0.6}
rinp inp_source inp 100
vinn inn_source 0 {vcm-0.6}
rinn inn_source inn 100

* controller stand-in: a warm-up conversion, then the measured one
* trim code 3, so only the bit-2 precharge moves; every P plate goes down 20 ns after the track
* edge and returns with the next track, the end state of a full-scale conversion
vtrack track_source 0 pulse(0 {vdd} 20n 1n 1n {track_high-1n} {period})
rtrack track_source track 50
vtrack_b track_b_source 0 pulse({vdd} 0 20n 1n 1n {track_high-1n} {period})
rtrack_b track_b_source track_b 50
vpre2 pre2_source 0 pulse({vdd} 0 20n 1n 1n {track_high-1n} {period})
rpre2 pre2_source pre_b2 50
vpre1 pre_b1 0 {vdd}
vpre0 pre_b0 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
vdown down_source 0 pulse(0 {vdd} {track_high+40n} 1n 1n {period-track_high-21n} {period})
rdown down_source down 50
vup up 0 0

xswp inp topp track vdd 0 bootstrap_switch
xswn inn topn track vdd 0 bootstrap_switch

xdac topp topn subp subn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ trim2 trim1 trim0 pre_b2 pre_b1 pre_b0 track_b vref vdd 0 cdac

* comparator input
ccomparator_p topp 0 8f
ccomparator_n topn 0 8f

* plate drivers
xdp8 down bp8 vref 0 vdd plate_driver
xdp7 down bp7 vref 0 vdd plate_driver
xdp6 down bp6 vref 0 vdd plate_driver
xdp5 down bp5 vref 0 vdd plate_driver
xdp4 down bp4 vref 0 vdd plate_driver
xdp3 down bp3 vref 0 vdd plate_driver
xdp2 down bp2 vref 0 vdd plate_driver
xdp1 down bp1 vref 0 vdd plate_driver
xdp0 down bp0 vref 0 vdd plate_driver
xdn8 up bn8 vref 0 vdd plate_driver
xdn7 up bn7 vref 0 vdd plate_driver
xdn6 up bn6 vref 0 vdd plate_driver
xdn5 up bn5 vref 0 vdd plate_driver
xdn4 up bn4 vref 0 vdd plate_driver
xdn3 up bn3 vref 0 vdd plate_driver
xdn2 up bn2 vref 0 vdd plate_driver
xdn1 up bn1 vref 0 vdd plate_driver
xdn0 up bn0 vref 0 vdd plate_driver

.tran 0.5n 4.1u

.control
run

* the hold is read from 50 ns after the track edge, once the plates have settled, to just before
* the next track edge, and scaled up to the whole 1.5 us at the end-state bias
meas tran topp_start find v(topp) at=2.57u
meas tran topp_end find v(topp) at=4.015u
meas tran topn_start find v(topn) at=2.57u
meas tran topn_end find v(topn) at=4.015u
meas tran subp_start find v(subp) at=2.57u
meas tran subp_end find v(subp) at=4.015u

let scale = 1.5 / 1.445 / (2 * 1.2 / 1024)
let droop_lsb = abs((topp_end - topn_end) - (topp_start - topn_start)) * scale
let droop_p_lsb = (topp_end - topp_start) * scale
let droop_n_lsb = (topn_end - topn_start) * scale
let droop_subp_lsb = (subp_end - subp_start) * scale
let topp_held_v = topp_start
let topn_held_v = topn_start
print droop_lsb droop_p_lsb droop_n_lsb droop_subp_lsb topp_held_v topn_held_v
.endc
.end
