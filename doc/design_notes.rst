Design notes
============

Each failure met while building the converter and drawing its array, with its cause and the fix.

Sampling switch
---------------

The bootstrap never engaged at ss_cold (gate at 1.33 V, tracking error about 1 V). The pass gate
was pulled toward a floating bottom plate of the bootstrap capacitor. That node is now held at VSS
by a late clear until the pass gate is low.

The pump boost was only 0.85 V at ss_cold because the doubler's two phases overlapped at
turn-off. The first phase's clock is now NOR(TRACK, delayed TRACK), so it rises only after the
second has fallen.

At turn-off the capacitor's bottom plate went 0.7 V below VSS. The stack pulled the gate down
while the pass device still conducted. An early clear now switches with the stack, and the sample
device was lengthened to 0.5 um.

The main switch's gate-to-plate voltage reached 2.4 to 2.6 V on a full-scale step, because the gate
rose in under 1 ns while the plate takes about 2 ns. The pass device is now 0.42/4, so the gate
rises over a few ns (1.77 V worst).

Long-channel delay inverters overshot the rails by 0.2 V. They were replaced by minimum-length
inverters with a MIM delay capacitor. The faster clocks then shorted the bootstrap capacitor at
start-up and lost a third of the boost at ff_hot, which a 1 um pass-off device cured.

A strong early clear against a weak gate pull-down left the gate 0.17 V above its well at
turn-off. The stack's bottom device and the early clear are both 0.5 um long now.

After power-up the pump needs two clock periods before the switch samples at ss_cold. The first
carry bench runs measured trim code 0 in that window, and the top plate, sampled at 0.6 V instead
of 1.35 V, went below ground and clamped on a junction (a 12 LSB carry step). The carry bench now
idles for two periods, and the adc bench holds reset for two.

At the 1.98 V supply the switch's device pairs read 2.028 to 2.041 V, beyond the supply plus
50 mV. A fast track_b edge kicked stack_mid 61 mV above VDD through the stack's gates, and
nor_mid rising at the TRACK fall lifted track_f 50 mV above VDD through the NOR pfet's gate. Small
MIM loads on track_b and track_f (2 x 2 um each) bring the worst pair to 2.013 V.

From power-up pump_b was boosted while pump_a still sat below VDD, which put 2.09 V across
pump_a's gate in the first cycles. Two diode-connected precharge devices now start both pump
nodes near VDD - Vt.

Swapping the NOR's pfets left nor_mid floating while TRACK was high, and it rose 0.28 V above VDD.
The swap was reverted.

A 3 x 3 um load on track_b slowed the stack at 1.62 V, so stack_mid fell before the gate and
stack_top held 1.93 V. The load is 2 x 2 um, with a 1 x 1 um MIM on stack_mid and stack_hold at
0.84 um. A 2 x 2 um MIM on stack_mid had cost 0.06 to 0.08 V of boost, because boot charge flowed
into it at turn-on.

Tying the pass-hold capacitor to VSS instead of boot_bottom stopped the bootstrap (a boost of
0.08 V at fast, -40 C). It must stay on boot_bottom.

Forward peaks at turn-off (``switch_junctions``) were attacked four times after the first cut.
Figures are the worst junction bias from the switch bench at slow, -40 C, 1.98 V and at ff_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Junction (V)
     - Outcome
   * - first cut
     - 0.202 / 0.154
     - the starting point (0.163 V at ss_cold)
   * - edge loads, stack_mid capacitor, 4 x 4 um pass-hold capacitor
     - 0.120 / 0.113
     - kept; the gate-above-well term rose from 0.02-0.06 to 0.09-0.10 V
   * - turn-off clamp from pass_gate to boot_bottom through series nfets on track_b and track_f
     - 0.102 / 0.113
     - dropped: the clamp's gate saw 2.051 V at slow, -40 C, 1.98 V
   * - pass_start held on until track_f falls
     - 0.103 / 0.121
     - dropped: Vgs 2.053 V at ff_hot, settling 22.6 ns instead of 12.6 ns
   * - stronger early clear and stack bottom device (0.84/0.15)
     - 0.162 / 0.214
     - dropped: worse

The row stays listed as pending with 0.113 V. The clock nodes overshoot the rails by 20 to 50 mV
at every edge, and each peak couples through a junction that is reverse-biased between edges.

Bridge array and carry bench
----------------------------

Switching every P plate down from a top plate at VCM drove it to -0.4 V, where the switch's
junctions clamped it and the sub weights came out near zero. The carry bench now starts both top
plates at VCM + 0.6 V, so they end near VCM - 0.6 V as in a full-scale conversion.

The first estimate of the sub-plate parasitic was low, and the ideal trim code came out at 3.9 at
tt instead of 3.5. It stays within 3.5 to 4.1 at every corner, inside the 2 to 5 that keeps both
searches off their ends, so the bridge was left at 4.07 um.

The carry bench wrote its PWL times with four significant digits. From 10 us on every 1 ns
edge collapsed, so the trim and precharge changes for codes 3 to 7 landed on the track edge, and
ngspice only warned. The times are now written in full, and the bench fails on that warning.

The first drawing of the array gave 0.71 fF of same-side TOP-SUB coupling, 12.7 fF from TOP and
36 fF from SUB to VSS. Magic counts any m4 over a capm as coupled to the m3 below, so the sub
strap over the bridge added to the bridge and straps over dummies added to VSS. A single-row main
array, spines outside the dummy rings, 0.4 um straps and the sub via at the bridge's corner
brought these to 0.11, 6.7 and 18.6 fF.

A short m3 link between the staggered main and sub rings broke Magic's met3.3c spacing rule near
wide metal. It is an m2 link with two via2 now.

On the extraction the ideal trim code fell to between -3.7 and -1.4 with the schematic's bridge
of 4.07 um. Each unit carries about 0.8 fF of fringe to its bottom plate, and the sub plate 18.6 fF
to VSS, which do not follow the MIM corner. The bridge was resized from the extraction to
4.145 um, and one hundredth of a micron raises the ideal code by 0.7. Drawn about its centre
with each edge on the 5 nm grid, a bridge of 4.155 um came out at 4.16 um and one of 4.145 um at
4.15 um (Python rounds a half to even). LVS still matched within its 1 %, and only the cdac
bench's coupling figure (0.21 fF against 0.2) showed it. The bridge is now drawn from a grid
corner, with the vias that follow it.

The first drawing of the trim bank put 7 to 17 fF on each trim node (long m1 buses down the
column, m2 runs to the drains, plates beside VSS dummies). An off trim capacitor then still loads
the sub plate through that node, and a trim step moved the carry step by only 0.178 LSB at ff_hot.
The bank is now one column with its nodes leaving sideways to switches drawn at the same height,
which brings the nodes to 1.9, 3.7 and 6.0 fF and the step to 0.197 LSB at ff_hot and 0.224 LSB
at ss_cold. With every trim-node wiring capacitor removed from the extraction the step is still
only 0.210 LSB at ff_hot, so the plan's 0.25 LSB does not hold on transistors. The range still
straddles one LSB with margin at every corner, and a smaller step gives a finer trim, so
the quarter units were kept.

KLayout's deck wants via3 0.14 um from a capm, where Magic wants 0.08 um, and the bottom-plate
rule of 1.2 um caught a via stack 4 nm short of it. The via tabs now sit 0.24 um from the capm's
edge and the ring was moved out by 0.1 um.

The carry deck held steps of at most 0.5 ns over its 20 us: 43 s a run at tt, in 20 runs of CI
(the carry bench and every model run). Its weights are read 2 ns before and 90 ns after each
switch, where the plates have settled, so it now steps up to 4 ns: against 0.5 ns every weight
moved by at most 4e-4 LSB at tt (2.4e-4 with 2 ns steps), and a run takes 13 s.

Converter bench
---------------

The eight DC inputs were spread evenly over 0.9 of full scale, 131 codes apart. That is two
periods of the carry error plus three codes, so every input sat at the same place in the period
and the untrimmed INL could not show the carry error. They are now 136 codes apart, which steps
their places through the 64-code period by 8 codes. Eight DC codes still carry up to half an LSB
of quantisation each, so the figure varies by about 0.5 LSB with the input's place against the
code edges even on ideal weights.

The flip residues were printed but compared with nothing. The post step now reads this run's
capacitors, its extracted wiring and its junction capacitances from ngspice's show tables,
finds each device's nets in the run's netlist, and solves the charge on the floating nodes for
the bottom-plate steps that the run shows. ngspice's show command cuts a device name to 21
characters, so a device whose cut name is not unique fails the step rather than being guessed.

The offset is zero without mismatch, because the two branches are exact mirrors. With the fixed
seeds it reads -3.75 to +2.75 LSB at tt (the adc bench of the CI run that the README names). It comes from the
comparator's input pair and from the capacitor draw of the two arrays. Calibration first needed
it within 7 LSB and now handles 10 (calibration, below).

No row of the converter bench landed on a major carry: at fast, 125 C with the first seed a
staircase around mid-scale never gave code 512, and nothing failed. The runs with mismatch now go
on after the trimmed pass: a servo on the sign decision finds the 511 to 512 carry in seven
conversions, and a ramp of 27 conversions 0.25 LSB apart crosses it; the rows
``major_carry_codes`` and ``major_carry_width`` judge every code on the ramp. A width is the
code's hits times the ramp's step, 0.251 LSB in the converter's own LSB, so six hits read 1.507
LSB: a calibration that picked trim code 4 at tt with the second seed (before the comparator's
redesign) read exactly that, against 1.5. Since the redesign the run picks code 3 there.

The converter bench's runs grew to 68 us without mismatch and 136 us with it, and with nine
votes a calibration trial and the plate drivers' gate stage, a run took 14 minutes at tt and 23
with the seeds while eight ran at once. Between the bit cycles ngspice held 1 ns steps (40 % of
the points at tt); with steps of up to 4 ns the tt run gave the same codes, flip steps and
offsets and 7.106 against 7.099 uW.
The edge bench held 1 ns steps too; with up to 4 ns its run at tt gave every code, decision
count and DONE as before.

The landing CI of 8352815 ended after 83 minutes with SIGNOFF FAIL on its rows, where two
clean-clone runs of the same commit had given SIGNOFF OPEN; the part of its output on record
names no failed row. On the days of those runs the same decks ran about twice as slow on this
machine (the converter bench alone at tt 8 min 36 s against about 4), and in a run of the rows
alone the seeded converter runs took 30 to 37 minutes while eight ran at once, against the
bench's 40-minute limit: a run that is cut off fails. The limit of the ``adc`` and
``cal_offset`` benches is now 90 minutes, and the ``cal_offset_trim`` row, whose one 16-minute
run started last and set the end, comes first of the project's rows.

At slow, -40 C, 1.98 V (a crossing) the second seed's widest code on the ramp had six hits,
1.502 LSB against ``major_carry_width``'s 1.5, while the carry bench gives that seed's largest
carry step as 1.32 LSB: six hits of a 0.25 LSB ramp span 1.25 to 1.75 LSB. Not resolved yet: a
ramp of 0.125 LSB steps would tell them apart, at twice the ramp's run time.

The power was integrated after a resample of current times voltage onto 0.8 ns points, which
aliased the sub-nanosecond switching spikes (6.64 uW at tt against 6.08 on the simulator's own
points). It is now integrated on the record's own time points, which a test checks with a 0.2 ns
pulse of known charge. With the plate drivers' gate stage and the redesigned comparator the tt
run reads 7.10 uW.

Comparator
----------

The noise estimate at ff_hot is 0.221 LSB rms against the 0.19 LSB budget at 125 C
(``cmp_noise_hot``), while ss_hot gives 0.178. The .noise run shows white noise of the input pair
(about 14 nV/rtHz) over an integration of only 0.36 ns, and flicker noise adds less than 1 %. The
noise falls with the integration charge on DP and DN and with the pair's gm/ID, and both slow the
decision at ss_cold with CM 0.8 V, which has 11.1 ns of its 15 ns. Three attempts were run with
the comparator bench at ff_hot and ss_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise at ff_hot (LSB)
     - Decision at ss_cold, CM 0.8 V (ns)
   * - tail 1.5/2 instead of 1.5/1
     - 0.206
     - 16.3
   * - 1.2 x 1.2 um MIM integration capacitor on DP and DN
     - 0.199
     - 14.4
   * - tail 1.5/1.4 and 1 x 1 um integration capacitors
     - 0.198
     - 16.0

None meets the budget with the decision row still met, so the comparator was left as it was and
the row is listed as pending. A wider pair would raise gm/ID, but the input capacitance is already
7.6 of its 8 fF.

The comparator's energy is 0.405 pJ a decision at tt but 0.646 pJ at ff_hot, over the 0.6 pJ
that the power budget gives it, and 0.647 pJ at fast, 125 C, 1.98 V with high passives. The
budget is a tt figure, and the converter's power at tt is about 4 uW against its 30 uW, so the
comparator was not changed. The stretch row ``cmp_energy_corners`` prints the figure at every
corner.

VALID was the OR of the buffered outputs, so a rising OUTP led it by one gate, about 0.1 ns. The
controller's flow then found its outp path 0.43 ns late for the valid clock at the slow Liberty
corner (a 1 decision stored as 0), which the mixed simulation cannot show because its bridges
delay both alike. Two inverters of 0.42/1.5 um now hold VALID back: OUTP leads by 1.40 ns at
fast, -40 C, 1.98 V, 2.2 ns at tt and 3.2 ns at ss_cold. The slowest decision (ss_cold, CM 0.8 V)
went from 12.6 to 14.1 ns and the energy at tt from 0.405 to 0.473 pJ. A first try at 0.42/1 um
gave only 0.76 ns of lead at fast, -40 C.

The offset search spanned +-30 mV, and a larger offset read as 30 mV with no warning. It now spans
+-250 mV in 14 steps (31 uV), and the model bench refuses a trip point at the end of the range.

With the fixed mismatch seeds the comparator's offset moved with the common mode at 125 C: from
CM 0.75 to 0.15 V it changed by -5.33 to +2.07 LSB over eight seeds at ff_hot and -1.18 to +0.48
at ss_hot, against at most 0.2 LSB at tt and ss_cold. Without mismatch it is zero by symmetry, so
no row saw it. A 5 mV gate offset on one device at a time, without mismatch, found the cause: the
input pair's offset reached the input unchanged at every common mode, the reset devices not at
all, but the latch input devices' offset reached it 0.22 times at CM 0.75 V and 0.67 times at
0.15 V. At ff_hot the 2/0.3 um latch input devices started the latch only when DP or DN had
reached 0.79 V, past the input pair's saturation edge (the common mode plus the pfet threshold, about 0.7 V
at CM 0.15 V), where the preamplifier's gain collapses. The pair's overdrive and leakage on the
integrating nodes were ruled out. The latch input devices are now nfet_01v8_lvt 8/0.15 um, which
start the latch with DP at 0.49 V (0.26 and 0.27 times at the two common modes), and the tail is
3/1 um so that the extra capacitance on DP and DN does not slow the decision at ss_cold, CM 0.8 V
(13.4 ns; the tail sits 20 mV under VDD when the latch starts, 26 mV before). The change along
the common mode is at most 0.104 LSB over eight seeds at every corner (project row
``cmp_offset_shift``). The attempts on the way:

.. list-table::
   :header-rows: 1

   * - Latch input devices, tail
     - Result
   * - nfet_01v8 3/0.15 or 4/0.15, tail 1.5/1
     - the latch's offset still reached the input 0.18 times more at CM 0.15 V than at 0.75 V
   * - nfet_01v8 8/0.15, tail 1.5/1
     - offset held, but the decision at ss_cold, CM 0.8 V took 17.8 ns
   * - nfet_01v8 8/0.15, tail 4/1
     - 13.3 ns, but ff_hot seed 5 gave 0.3125 LSB: its latch input devices were drawn 18.8 mV
       apart (4.3 sigma), and equal thresholds removed the shift
   * - nfet_01v8_lvt 2.9/0.15, tail 3/1
     - 13.15 ns, but noise 0.292 LSB at ff_hot and an offset sigma of 6.9 mV
   * - nfet_01v8_lvt 8/0.15, tail 4/1
     - 12.3 ns, but noise 0.260 LSB and 0.593 pJ at tt
   * - nfet_01v8_lvt 8/0.15, tail 3/1 (kept)
     - 0.104 LSB, 13.4 ns (13.84 with the seeds), 0.585 pJ at tt, noise 0.254 LSB at ff_hot

The kit's nfet_01v8 at l = 0.15 um with a total width of 5 to 7 um, and nfet_01v8_lvt with 3 to
5 um, have bins whose parameters are out of range at ff, 125 C (a negative mobility and a
negative Pclm), which stops the simulation; w = 8 um lies outside both.

The latch now starts earlier, so the integration at ff_hot is 0.16 to 0.18 ns instead of 0.32 to
0.36 ns, and the noise estimate rose to 0.254 LSB at ff_hot (0.183 at ss_hot). This counts as the
fourth attempt at ``cmp_noise_hot``; with the three above it shows the 0.19 LSB budget out of reach
while the decision at ss_cold holds, and the row is listed as pending with ``out_of_reach``. The
energy a decision rose to 0.585 pJ at tt (0.907 at ff_hot), against the 0.6 pJ budget at tt.

Deck runs outside signoff drew other mismatch than the signoff runs until ``SPICE_USERINIT_DIR``
pointed at a run's spice folder (``ngbehavior=hsa``), which the mechanism study above needed to
reproduce a seed.

CI took 51 min 37 s at 1d09a44 against its 30 minutes, and the comparator deck was the largest
cause after the converter's own runs. ngspice simulates every instance of a deck in every
transient, and the deck held three: the decision instance, the kickback instance with its two
16-unit arrays, and the frozen noise instance. Its 70 transients of trip search took 30 s where
the decision instance alone takes 6 s (tt, one run on an idle machine), and the deck ran 57 times
in CI: 37 runs of its own (32 of them seeded), and once in every model and carry run. The planted
latch-size fault then reran the 32 seeded runs on the two cores that signoff gives a fault: most
of the 12.5 minutes of planted faults. The deck is now three: ``comparator`` (the decision and
noise instances, which the model and carry benches also run), ``cmp_offset`` (the decision
instance alone, its trip points at CM 0.75 and 0.15 V: the seeded offset-change row, 3 s a run)
and ``cmp_kickback`` (the kickback instance: residue and energy). The comparator bench at tt with
its eight seeds and its crossing run took 34 s on eight cores (172 s before the split, while five
other benches ran beside it), and the three faults on the comparator now rerun ``cmp_offset`` or
``cmp_kickback``. The kickback instance used the decision instance's trip points, which are not
its own under mismatch; without mismatch the trip lies within 0.01 LSB of zero, so its inputs are
now 2 LSB apart about zero: at tt and the crossings the residue moved by at most 0.00002 LSB and
the energy by less than 0.001 pJ. With the noise instance second in the deck instead of third, the
seeded runs draw its mismatch afresh: at ff_hot with the second seed the calibration noise went
from 0.2602 to 0.2596 LSB, and the one calibration in 30000 that had picked code 5 (a carry step
of 1.48 LSB) picks code 4, so ``carry_max`` reads 1.39 LSB at its worst; the carry bench run with
the old deck gives 1.48 again. The rule's expected count of failing picks there is 0.0012 either way. CI
then took 25 min 44 s (commit 1ee5969).

Calibration
-----------

A binary search decides each bit on one majority, so one wrong decision at a higher bit moves
its result by two codes. Under the comparator's noise at ff_hot, first seed (0.22 LSB, 0.197 LSB
a code), three, seven and nine votes a trial left 50, 2.3 and 0.55 expected picks of code 1 or
lower over the carry bench's 30 offsets times 1000 calibrations (exact, from the rule's
probabilities), and code 1 gives a carry step of 0.49 LSB. The rule now takes nine votes a trial
and spends one period per kept search re-trying the code that its result rests on, where six
votes of nine against overturn it: 0.014 expected picks. A plain majority re-try gave 0.066,
because two near-threshold majorities that disagree move the result both ways.

The offset code r was held to +-7, so that no more than 8 raised units put a sub plate over
1.5 V, and both searches clipped beyond about +-7.9 LSB of comparator offset (3.2 sigma). It is
now held to +-10 (at most 11 raised units; the highest sub plate measured 1.602 V at tt and
1.603 V at ss_cold, 17 mV under the 1.62 V supply), and the second pair steps toward the first
pair's spread, so an offset beyond the hold is still handled. Calibration now ends 10 periods
after the reset's release, or 16 when the second pair runs.

The comparator's redesign raised its noise at ff_hot from 0.22 to 0.254 LSB, and at fast, 125 C,
1.98 V with high passives (a crossing, 0.26 LSB) the first seed's calibrations picked code 2 a few
times in 30000 against an ideal code of 3.93: code 2 gives a carry step of 0.414 LSB against
``carry_min``'s 0.5 (the rule's exact count there is 0.14 such calibrations). The named corners
hold (0.042 at most). Not fixed yet: a calibration mode that lengthens the comparator's
integration while calibrating would lower the noise where it counts.

Controller flow
---------------

Timed with the ss_n40C_1v60 Liberty as well, the routed controller had negative setup slack.
Attempts, each a run of the flow:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst setup slack over the four corners
     - Limiting path
   * - four corners, stock clock trees
     - -0.280 ns
     - dly_out to the delay toggle to dly_in: a register split and two clkbuf_16 levels for a
       clock of two registers
   * - clock trees for clk and valid only
     - -0.054 ns
     - valid to the request toggle to dly_in
   * - and sizing across footprints
     - -0.064 ns
     - the same
   * - DONT_BUFFER_PORTS
     - none
     - the clock tree step crashed (signal 11)
   * - no tree on valid either
     - -1.594 ns
     - dropped
   * - set-type copies of both toggles
     - -0.128 ns
     - dfstp_1 clock to Q is 1.45 ns
   * - reset-type copies, trees for clk and valid
     - +0.037 ns
     - outp to sar_n
   * - one copy of the delay toggle for dly_in
     - +0.0125 ns
     - sar_p[3] to dp[3]
   * - and sizing across footprints (kept)
     - +0.081 ns
     - sar_n[2] to dn[2]

Delay cell
----------

The starving device was first drawn 26 um long, which is past the kit's longest bin (20 um), and
ngspice found no model. It is now two 13 um devices in series.

A plain inverter after the ramp node cannot meet both delay-cell rules: the output falls when the
ramp crosses the threshold, not when it has returned to VDD, so a fast restart starts from a
partly reset ramp. The output now comes from a NOR latch set by a low-threshold detector and
cleared by a high-threshold one.

The first static-power figure (1.4 uW) was the recharge of the bench's 100 nF decoupling through
its 1 ohm, not the cell. The bench now meters the cell's own supply pin (0.6 nW at tt).

The rail-gated starve device followed supply and temperature, so the delay ran from 17.4 ns at
fast, -40 C, 1.98 V to 72.6 ns at ss_hot. The ramp now falls through a high-resistance poly
resistor (ten 15 um pieces, about 160 kOhm) into 206 fF, so t_d follows RC and the low detector's
trip point (0.31 to 0.46 VDD) instead. It gives 30.3 to 81.5 ns over the corners and 33.5 to
58.2 ns at the crossings. The resistor is the kit's res_high_po, and a .noise run on one piece
gave 4kTR for its 15.9 kOhm.

The first RC version, with 340 kOhm, gave 94.9 ns at tt, and at ss_cold the delay passed the
bench's 100 ns restart window, which voided the run. The resistor was halved and the window
widened to 200 ns.

The 2 um reset pfet could not recharge the 206 fF ramp within the 2 ns restart gap at ss_cold
(restart ratio 0.948). At 4 um the ratio is 0.998.

Controller
----------

The ngspice d_cosim shim builds its bit masks with a shift on an int, so a port wider than 32 bits
gives wrong bits, and the controller has 43 outputs. The outputs are split into two vectors, and
the Makefile checks the order that Verilator gives them.

With CLK high, the bit-cycle clear is already low, so a fall of RST_N gives those flops no reset
edge in simulation (the clear is level-sensitive in silicon). The plate, comparator-reset, delay
and DONE outputs are also gated by the period state, which RST_N resets directly.

ngspice node names are not case-sensitive, so a digital node d9 is the port D9. Digital nodes
inside the controller's subcircuit end in _logic.

Plate driver
------------

When the comparator's tail is released, the input pair kicks both top plates up by 4 to 8 mV.
Each plate absorbs part of the kick through its driver, and the PMOS that holds a plate on VREF
had twice the resistance of the NMOS to ground. The side with more plates on VREF then took
twice the kick (7.2 against 3.8 mV at tt), which the comparator read as an offset of about
1.5 LSB that depended on which plates had switched. At tt the late decisions of a conversion
were wrong by up to 1.4 LSB, and the model's codes were 2 codes off with the seeds. The PMOS was
first widened to 4.5 um, the NMOS's resistance at ss_hot: the kicks then differed by 0.3 mV, no
decision in seven conversions at tt was wrong by more than 0.04 LSB, and inl_typ went from 0.67
to 0.46 LSB in the sign-off run of that version.

That match held at 1.62 and 1.8 V only. The PMOS's gate drive is VREF at every supply while
the NMOS's is VDD, so at slow, -40 C, 1.98 V the NMOS was again much the stronger: the P top plate rose
18.5 mV in the first 4 ns of a decision against 12.2 mV on N, decisions near the end of a
conversion were wrong by up to 1.6 LSB, and the model's codes were 2 codes off there. Both
devices are now three times wider (13.5 and 3 um, about 330 ohm at ss_hot), so a plate holds
within 0.2 ns, faster than the kick, whatever the ratio of the two. The model's codes then
matched the transistors' to 1 code at that crossing and to 0 at tt and ff_hot with the seeds.
The drivers and the comparator's VALID delay raised the converter's power at tt from 5.61 to
6.64 uW.

At slow, -40 C, 1.98 V ten decisions went against the sign of TOPP - TOPN, by up to 0.62 LSB,
and the model sat 1 LSB from the transistors. The output pfet held its plate with Vsg = VREF and
its n-well on VDD, while the nfet's gate swung to VDD: at ss_cold the hold resistances were 1199
and 252 ohm at 1.62 V, 1616 and 207 ohm at 1.98 V. Every stage now runs on VREF with its n-well
on VREF, a pre-inverter swings the output gates between VSS and VREF, and the output nfet is
5 um for Vgs = VREF. The hold is 454 and 258 ohm at either supply at ss_cold (ratio 1.000 at every
corner, row ``plate_hold_supply``), and no decision goes against its sign by more than the row's
0.25 LSB at any corner (rows ``kickback_sign`` and ``kickback_sign_slow_high_supply``). The VREF
pfets of the gate stage are 0.18 um long: at 0.15 um an off pfet leaks 34 nA a micron at ff_hot.

Model and its agreement
-----------------------

With one comparator offset, from the calibration's decisions, the model's codes were still
2 codes off at ff_hot with the first seed. The offset of that draw moves with the common mode:
3.25 LSB at 0.69 V, where the calibration decides, and 4.45 LSB near 0.19 V, where a conversion
makes its last decisions. The adc post step now also measures the offset from the untrimmed
pass's decisions below 0.3 V and gives the model both points.

The model's code widths came from a sweep of full scale plus 8 LSB, so an offset of 40 LSB left
code 0 out of reach and the bench stopped. The sweep now widens by the largest offset.

The first circuit slip planted for the model was the comparator's input pair drawn far too
small. At 1 um (total) it raised the noise at ff_hot from 0.221 to 0.375 LSB and the model's SNDR
fell only to 56.7 dB; at 0.42 um, one finger, to 0.444 LSB and 56.03 dB. Neither misses the
56 dB row, so the planted slip is an input device with its body on its own source, which the
model reads as an offset of about 100 mV along the common mode (SNDR 35.3 dB at tt).

With each fixed seed's own comparator offset curve and capacitors, the model at ff_hot with the
first seed lost 3 codes (DNL 1.169 LSB at the 256 carry), and 66 of its 100 draws lost codes, 9
at ss_hot: that seed's comparator offset moved 2.36 LSB along the common mode. The comparator's
redesign (comparator, above) mended it; the same runs then gave a DNL of at most 0.20 LSB with
the seeds. The spread of the 100 draws' offset curves was first typed in as sigmas and
correlations rounded to three decimals, which lost the small difference between two nearly equal
offsets that the change along the common mode is; it is now the covariance in mV squared.

At the crossings of other passives the model bench stopped: its table of the comparator's offset
spread had rows for the four named corners only. Such a corner now takes the row of the named
corner with the same transistors and temperature side.
