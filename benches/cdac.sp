cdac alone: same-side top-to-sub coupling and the ideal trim code
* bridge_um is BRIDGE_UM in cells/cdac_netlist.py, which writes this line
.param bridge_um = 4.145

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 100n
vreference reference 0 {vref}
rreference reference vref 1
creference vref 0 100n

* weights: both top plates float on 1 Tohm at vcm, with the comparator's input on them
vcommon cm 0 {vcm}
rholdp topp cm 1e12
rholdn topn cm 1e12
ccomparator_p topp 0 8f
ccomparator_n topn 0 8f

* code 0 from 0 to 1 us, code 7 from 1 to 2 us; sub plate and off trim nodes reset to vref
* for the first 100 ns of each, then floating as in a conversion
vtrack_b track_b_source 0 pwl(0 0 100n 0 101n {vdd} 1010n {vdd} 1011n 0 1100n 0 1101n {vdd})
rtrack_b track_b_source track_b 50
vpre_b pre_b_source 0 pwl(0 0 100n 0 101n {vdd})
rpre_b2 pre_b_source pre_b2 50
rpre_b1 pre_b_source pre_b1 50
rpre_b0 pre_b_source pre_b0 50
vtrim trim_source 0 pwl(0 0 1000n 0 1001n {vdd})
rtrim2 trim_source trim2 50
rtrim1 trim_source trim1 50
rtrim0 trim_source trim0 50

* plate drivers' 1.5 kOhm: the main LSB falls at 300 ns, the whole sub array at 500 ns,
* all return at 800 ns
vlsb lsb_source 0 pwl(0 {vref} 300n {vref} 301n 0 800n 0 801n {vref}
+ 1300n {vref} 1301n 0 1800n 0 1801n {vref})
vsub sub_source 0 pwl(0 {vref} 500n {vref} 501n 0 800n 0 801n {vref}
+ 1500n {vref} 1501n 0 1800n 0 1801n {vref})
rp8 vref bp8 1.5k
rp7 vref bp7 1.5k
rp6 vref bp6 1.5k
rp5 lsb_source bp5 1.5k
rp4 sub_source bp4 1.5k
rp3 sub_source bp3 1.5k
rp2 sub_source bp2 1.5k
rp1 sub_source bp1 1.5k
rp0 sub_source bp0 1.5k
rn8 vref bn8 1.5k
rn7 vref bn7 1.5k
rn6 vref bn6 1.5k
rn5 lsb_source bn5 1.5k
rn4 sub_source bn4 1.5k
rn3 sub_source bn3 1.5k
rn2 sub_source bn2 1.5k
rn1 sub_source bn1 1.5k
rn0 sub_source bn0 1.5k

xdac topp topn subp subn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ trim2 trim1 trim0 pre_b2 pre_b1 pre_b0 track_b vref vdd 0 cdac

* coupling: a second copy with its top plates held and one sub plate driven, every other node
* at ac ground, trim on; the top plate's current is the whole top-to-sub capacitance
vtop_p ctopp 0 dc {vcm} ac 0
vtop_n ctopn 0 dc {vcm} ac 0
vsub_p csubp 0 dc {vref} ac 1
vsub_n csubn 0 dc {vref} ac 0
xcoupling ctopp ctopn csubp csubn vref vref vref vref vref vref vref vref vref
+ vref vref vref vref vref vref vref vref vref vdd vdd vdd vdd vdd vdd vdd vref vdd 0 cdac

* the bridge device alone, driven the same way
vreference_a refa 0 dc {vref} ac 1
vreference_b refb 0 dc {vcm} ac 0
xreference refa refb sky130_fd_pr__cap_mim_m3_1 w={bridge_um} l={bridge_um}

.control
tran 0.2n 2u
meas tran p0a find v(topp) at=290n
meas tran p0b find v(topp) at=490n
meas tran p0c find v(topp) at=690n
meas tran p7a find v(topp) at=1290n
meas tran p7b find v(topp) at=1490n
meas tran p7c find v(topp) at=1690n
meas tran n0a find v(topn) at=290n
meas tran n0b find v(topn) at=490n
meas tran n0c find v(topn) at=690n
meas tran n7a find v(topn) at=1290n
meas tran n7b find v(topn) at=1490n
meas tran n7c find v(topn) at=1690n

* the main LSB in sub units, the sub unit being a 31st of the whole sub array
let weight_p0 = 31 * (p0b - p0a) / (p0c - p0b)
let weight_p7 = 31 * (p7b - p7a) / (p7c - p7b)
let weight_n0 = 31 * (n0b - n0a) / (n0c - n0b)
let weight_n7 = 31 * (n7b - n7a) / (n7c - n7b)
let code_p = 7 * (32 - weight_p0) / (weight_p7 - weight_p0)
let code_n = 7 * (32 - weight_n0) / (weight_n7 - weight_n0)
echo "weight_code0_p = $&weight_p0"
echo "weight_code7_p = $&weight_p7"
echo "weight_code0_n = $&weight_n0"
echo "weight_code7_n = $&weight_n7"
echo "ideal_code = $&code_p"
echo "ideal_code = $&code_n"

* each ac run is a new plot, so its results are kept in variables
ac lin 1 1meg 1meg
let total = abs(imag(i(vtop_p))) / (2 * pi * 1e6)
let device = abs(imag(i(vreference_b))) / (2 * pi * 1e6)
set total_p = $&total
set device = $&device
alter @vsub_p[acmag] = 0
alter @vsub_n[acmag] = 1
ac lin 1 1meg 1meg
let total = abs(imag(i(vtop_n))) / (2 * pi * 1e6)
set total_n = $&total
let bridge_ff = $device * 1e15
let coupling_p = ($total_p - $device) * 1e15
let coupling_n = ($total_n - $device) * 1e15
echo "bridge_device_ff = $&bridge_ff"
echo "coupling_ff = $&coupling_p"
echo "coupling_ff = $&coupling_n"
.endc
.end
