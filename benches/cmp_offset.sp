comparator offset along the common mode: trip points at CM 0.75 and 0.15 V
* the comparator bench's decision instance alone, so that the eight seeded runs a corner, and
* the planted fault that reruns them, take seconds

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
csupply vdd 0 100n
vreference vrefsrc 0 {vref}
rreference vrefsrc vref 1
creference vref 0 100n

* the comparator on its sampled top plates
vreset1 rstsrc1 0 pwl(0 {vdd} 2n {vdd} 3n 0)
rreset1 rstsrc1 rst1 50
vinp1 srcp1 0 dc {vcm}
vinn1 srcn1 0 {vcm}
rinp1 srcp1 inp1 100
rinn1 srcn1 inn1 100
xplatep1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xplaten1 inn1 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
x1 inp1 inn1 rst1 outp1 outn1 valid1 vdd 0 comparator
cbridgep1 outp1 0 5f
cbridgen1 outn1 0 5f
cbridgev1 valid1 0 5f

.control
* the default reltol of 1e-4 lets a 1.8 V node move by a tenth of an LSB unnoticed
option reltol=1e-5
op
let supply = v(vddsrc)
let half = supply/2
let lsb = 2*v(vrefsrc)/1024
set half = "$&half"
set lsb = "$&lsb"
destroy all

* offset: binary search on the trip point, 14 steps over +-250 mV
set trips = ( )
foreach cm 0.75 0.15
  let low = -0.25
  let high = 0.25
  let step = 0
  while step < 14
    let diff = (low + high)/2
    let vp = $cm + diff/2
    let vn = $cm - diff/2
    alter vinp1 dc = $&vp
    alter vinn1 dc = $&vn
    tran 100p 30n
    let decision = v(outp1)[length(time)-1]
    if decision > $half
      let high = diff
    else
      let low = diff
    end
    destroy all
    let step = step + 1
  end
  let trip = (low + high)/2
  set trips = ( $trips "$&trip" )
  echo "trip at cm $cm: $&trip"
end
let offset_mv = $trips[1]*1000
let offset_shift_lsb = ($trips[2] - $trips[1])/$lsb
let offset_shift_abs_lsb = abs(offset_shift_lsb)
set offset_mv = "$&offset_mv"
set offset_shift_lsb = "$&offset_shift_lsb"
set offset_shift_abs_lsb = "$&offset_shift_abs_lsb"

echo "offset_mv = $offset_mv"
echo "offset_shift_lsb = $offset_shift_lsb"
echo "offset_shift_abs_lsb = $offset_shift_abs_lsb"
.endc
.end
