comparator kickback: residue on floating top plates after nine one-way decisions, and energy
* a deck of its own: beside the comparator bench's instances this one, with its arrays, made every
* transient of their trip search cost 2.4 times as much (tt)

* supplies
vsupply vddsrc 0 {vdd}
rsupply vddsrc vdd 1
csupply vdd 0 100n
vreference vrefsrc 0 {vref}
rreference vrefsrc vref 1
creference vref 0 100n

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

* kickback residue and energy: nine one-way decisions from each sampled common mode, with the
* inputs 2 LSB apart; the comparator's own trip lies within 0.01 LSB of zero without mismatch
* (the comparator bench prints its trip points), and residue_decisions shows that all nine went
* one way
set residues = ( )
set energies = ( )
let oneway = 9
foreach cm 0.75 0.15
  let vp = $cm + $lsb
  let vn = $cm - $lsb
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
end
let residue_lsb = max($residues[1], $residues[2])
let energy_pj = max($energies[1], $energies[2])
set residue_lsb = "$&residue_lsb"
set energy_pj = "$&energy_pj"
set residue_decisions = "$&oneway"

echo "residue_lsb = $residue_lsb"
echo "residue_decisions = $residue_decisions"
echo "energy_pj = $energy_pj"
.endc
.end
