comparator: decision time, offset, kickback residue, energy, input capacitance and noise

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
csupply vdd 0 100n
vreference vrefsrc 0 {vref}
rreference vrefsrc vref 1
creference vref 0 100n

* decision time, offset, and input capacitance in reset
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

* kickback residue and energy on floating top plates
vtrack2 trksrc2 0 pwl(0 {vdd} 150n {vdd} 151n 0)
rtrack2 trksrc2 trk2 50
vinp2 srcp2 0 {vcm}
vinn2 srcn2 0 {vcm}
rinp2 srcp2 samplep2 100
rinn2 srcn2 samplen2 100
xswitchp2 topp2 trk2 samplep2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitchn2 topn2 trk2 samplen2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwirep2 topp2 0 6f
cwiren2 topn2 0 6f
xunitp2a topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2b topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2c topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2d topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2e topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2f topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2g topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2h topp2 bp8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2i topp2 bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2j topp2 bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2k topp2 bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2l topp2 bp4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2m topp2 bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2n topp2 bp2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2o topp2 bp1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitp2p topp2 bp0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2a topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2b topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2c topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2d topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2e topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2f topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2g topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2h topn2 bn8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2i topn2 bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2j topn2 bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2k topn2 bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2l topn2 bn4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2m topn2 bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2n topn2 bn2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2o topn2 bn1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xunitn2p topn2 bn0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* bottom plates held through the drivers' on-resistance
rplatep8 bp8 vref 250
rplatep4 bp4 0 500
rplatep2 bp2 vref 1k
rplatep1 bp1 0 2k
rplatep0 bp0 vref 2k
rplaten8 bn8 vref 250
rplaten4 bn4 0 500
rplaten2 bn2 vref 1k
rplaten1 bn1 0 2k
rplaten0 bn0 vref 2k
* nine decide-reset cycles of 20 ns each way after the track phase
vreset2 rstsrc2 0 pwl(0 {vdd} 170n {vdd} 171n 0 190n 0 191n {vdd} 210n {vdd} 211n 0 230n 0 231n {vdd}
+ 250n {vdd} 251n 0 270n 0 271n {vdd} 290n {vdd} 291n 0 310n 0 311n {vdd} 330n {vdd} 331n 0 350n 0 351n {vdd}
+ 370n {vdd} 371n 0 390n 0 391n {vdd} 410n {vdd} 411n 0 430n 0 431n {vdd} 450n {vdd} 451n 0 470n 0 471n {vdd}
+ 490n {vdd} 491n 0 510n 0 511n {vdd})
rreset2 rstsrc2 rst2 50
vsupply2 vdd vdd2 0
x2 topp2 topn2 rst2 outp2 outn2 valid2 vdd2 0 comparator
cbridgep2 outp2 0 5f
cbridgen2 outn2 0 5f
cbridgev2 valid2 0 5f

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

* offset: binary search on the trip point, 14 steps over +-250 mV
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
let offset_mv = $trips[1]*1000
let offset_shift_lsb = ($trips[2] - $trips[1])/$lsb
let offset_shift_abs_lsb = abs(offset_shift_lsb)
set offset_mv = "$&offset_mv"
set offset_shift_lsb = "$&offset_shift_lsb"
set offset_shift_abs_lsb = "$&offset_shift_abs_lsb"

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

* kickback residue and energy: nine one-way decisions from each sampled common mode
set residues = ( )
set energies = ( )
let oneway = 9
let index = 1
foreach cm 0.75 0.15
  let vp = $cm + ($trips[$&index] + 2*$lsb)/2
  let vn = $cm - ($trips[$&index] + 2*$lsb)/2
  alter vinp2 dc = $&vp
  alter vinn2 dc = $&vn
  tran 100p 550n
  let plates = v(topp2) - v(topn2)
  meas tran before find plates at=169n > /dev/null
  meas tran after find plates at=549n > /dev/null
  let residue = abs(after - before)/$lsb
  let power = v(vdd)*i(vsupply2)
  meas tran energy integ power from=169n to=529n > /dev/null
  let energy = energy/9*1e12
  set residues = ( $residues "$&residue" )
  set energies = ( $energies "$&energy" )
  let count = 0
  let cycle = 0
  while cycle < 9
    let sample = 189e-9 + cycle*40e-9
    meas tran high find v(outp2) at=$&sample > /dev/null
    if high > $half
      let count = count + 1
    end
    let cycle = cycle + 1
  end
  if count < oneway
    let oneway = count
  end
  destroy all
  let index = index + 1
end
let residue_lsb = max($residues[1], $residues[2])
let energy_pj = max($energies[1], $energies[2])
set residue_lsb = "$&residue_lsb"
set energy_pj = "$&energy_pj"
set residue_decisions = "$&oneway"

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
echo "residue_lsb = $residue_lsb"
echo "residue_decisions = $residue_decisions"
echo "energy_pj = $energy_pj"
echo "noise_lsb = $noise_lsb"
echo "cin_ff = $cin_ff"
echo "offset_mv = $offset_mv"
echo "offset_shift_lsb = $offset_shift_lsb"
echo "offset_shift_abs_lsb = $offset_shift_abs_lsb"
.endc
.end
