comparator: trip points along the common mode, decision time, input capacitance and noise
* the kickback residue and energy (cmp_kickback.sp) and the offset change along the common mode
* (cmp_offset.sp) are decks of their own: every transient here simulates every instance of the
* deck, and with the residue's instance beside these two the trip search took 2.4 times as long

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
csupply vdd 0 100n
vreference vrefsrc 0 {vref}
rreference vrefsrc vref 1
creference vref 0 100n

* trip points, decision time, and input capacitance in reset
vreset1 rstsrc1 0 pwl(0 {vdd} 2n {vdd} 3n 0)
rreset1 rstsrc1 rst1 50
vinp1 srcp1 0 dc {vcm} ac 1
vinn1 srcn1 0 {vcm}
rinp1 srcp1 inp1 100
rinn1 srcn1 inn1 100
xplatep1 inp1 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xplaten1 inn1 0 sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
vsensep1 inp1 pinp1 0
vsensen1 inn1 pinn1 0
x1 pinp1 pinn1 rst1 outp1 outn1 valid1 vdd 0 comparator
cbridgep1 outp1 0 5f
cbridgen1 outn1 0 5f
cbridgev1 valid1 0 5f

* noise: preamplifier frozen mid-integration, its outputs held through noiseless resistors
* the source resistors are noiseless too: the sampled kT/C is counted apart
vreset4 rstsrc4 0 0
rreset4 rstsrc4 rst4 50
vinp4 srcp4 0 dc {vcm} ac 1
vinn4 srcn4 0 {vcm}
rinp4 srcp4 inp4 100 noisy=0
rinn4 srcn4 inn4 100 noisy=0
x4 inp4 inn4 rst4 outp4 outn4 valid4 vdd 0 comparator
vhold4 hold4 0 0.3
rholdp4 x4.dp hold4 1k noisy=0
rholdn4 x4.dn hold4 1k noisy=0
cbridgep4 outp4 0 5f
cbridgen4 outn4 0 5f
cbridgev4 valid4 0 5f

.control
* the default reltol of 1e-4 lets a 1.8 V node move by a tenth of an LSB unnoticed
option reltol=1e-5
op
let supply = v(vddsrc)
let half = supply/2
let nearly = supply*0.9
let lsb = 2*v(vrefsrc)/1024
set supply = "$&supply"
set half = "$&half"
set nearly = "$&nearly"
set lsb = "$&lsb"
destroy all

* trip points: binary search, 14 steps over +-250 mV, at the common modes of the decisions below
* and of the model's offset curve
set trips = ( )
foreach cm 0.75 0.15 0.1 0.45 0.8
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
* decision time at half an LSB either side of the trip point
* integration time and mid-integration level of the preamplifier, for the noise estimate
set decides = ( )
set integrations = ( )
set holds = ( )
let wrong = 0
let shortest = 1
let index = 3
foreach cm 0.1 0.45 0.8
  let worst = 0
  foreach sign 1 -1
    let vp = $cm + ($trips[$&index] + $sign*$lsb/2)/2
    let vn = $cm - ($trips[$&index] + $sign*$lsb/2)/2
    alter vinp1 dc = $&vp
    alter vinn1 dc = $&vn
    tran 50p 60n
    meas tran decide trig v(rst1) val=$half fall=1 targ v(valid1) val=$half rise=1 > /dev/null
    let verdict = v(outp1)[length(time)-1] - v(outn1)[length(time)-1]
    if verdict*$sign < 0
      let wrong = wrong + 1
    end
    if decide > worst
      let worst = decide
    end
    if $sign > 0
      meas tran lead trig v(outp1) val=$half rise=1 targ v(valid1) val=$half rise=1 > /dev/null
    else
      meas tran lead trig v(outn1) val=$half rise=1 targ v(valid1) val=$half rise=1 > /dev/null
    end
    if lead < shortest
      let shortest = lead
    end
    if $sign > 0
      let preamp = (v(x1.dp) + v(x1.dn))/2
      let latch = (v(x1.sp) + v(x1.sn))/2
      meas tran start when preamp=0.02 rise=1 > /dev/null
      meas tran finish when latch=$nearly fall=1 > /dev/null
      meas tran level find preamp at=finish > /dev/null
      let integration = finish - start
      let hold = level/2
      set integrations = ( $integrations "$&integration" )
      set holds = ( $holds "$&hold" )
    end
    destroy all
  end
  let worst = worst*1e9
  set decides = ( $decides "$&worst" )
  let index = index + 1
end
let decide_cm0p1_ns = $decides[1]
let decide_cm0p45_ns = $decides[2]
let decide_cm0p8_ns = $decides[3]
let decide_ns = max(max(decide_cm0p1_ns, decide_cm0p45_ns), decide_cm0p8_ns)
set decide_cm0p1_ns = "$&decide_cm0p1_ns"
set decide_cm0p45_ns = "$&decide_cm0p45_ns"
set decide_cm0p8_ns = "$&decide_cm0p8_ns"
set decide_ns = "$&decide_ns"
set decide_wrong = "$&wrong"
let valid_lead_ns = shortest*1e9
set valid_lead_ns = "$&valid_lead_ns"

* input capacitance in reset
set capacitances = ( )
foreach cm 0.15 0.75
  alter vinp1 dc = $cm
  alter vinn1 dc = $cm
  ac lin 1 1meg 1meg
  let capacitance = imag(i(vsensep1))/(2*pi*1e6)*1e15
  set capacitances = ( $capacitances "$&capacitance" )
  destroy all
end
let cin_ff = max($capacitances[1], $capacitances[2])
set cin_ff = "$&cin_ff"

* noise: ngspice has no periodic noise, so this is an estimate from .noise at the frozen
* mid-integration point, weighted by the integrator's sinc^2 over the integration time
set noises = ( )
let index = 1
foreach cm 0.1 0.45 0.8
  alter vinp4 dc = $cm
  alter vinn4 dc = $cm
  alter vhold4 dc = $holds[$&index]
  noise v(x4.dn,x4.dp) vinp4 dec 20 1k 20g
  setplot noise1
  let argument = pi*real(frequency)*$integrations[$&index]
  let density = inoise_spectrum^2*(sin(argument)/argument)^2
  let variance = integ(density)
  let rms = sqrt(variance[length(variance)-1])/$lsb
  set noises = ( $noises "$&rms" )
  echo "debug noise cm $cm integration $integrations[$&index] hold $holds[$&index] rms $&rms"
  destroy all
  let index = index + 1
end
let noise_lsb = max(max($noises[1], $noises[2]), $noises[3])
set noise_lsb = "$&noise_lsb"

echo "decide_ns = $decide_ns"
echo "decide_cm0p1_ns = $decide_cm0p1_ns"
echo "decide_cm0p45_ns = $decide_cm0p45_ns"
echo "decide_cm0p8_ns = $decide_cm0p8_ns"
echo "decide_wrong = $decide_wrong"
echo "valid_lead_ns = $valid_lead_ns"
echo "noise_lsb = $noise_lsb"
echo "cin_ff = $cin_ff"
.endc
.end
