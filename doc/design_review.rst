Design review
=============

The plan was reviewed once before design work, by reading and hand calculation, a second time
later by reading only, a third time after the first landing, by reading the netlists, the
benches and one conversion's waveforms and by rerunning some benches, and a fourth time while
the model's agreement and the controller's flow were built, and a fifth time once every row was
met on the fixed seeds, with more seeds and the plan's new parts, and a sixth time before the
robust converter's issue was closed. Each finding is listed with the case that fails, its severity
(A blocks the specification, B costs a row, C costs margin), the fix and the run that now covers
it. Figures quoted here come from the runs named in the last column; rows that are not yet
covered say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR1
     - PMOS input pair at ss_cold, 1.62 V with VCM 0.9 V has Vsg of about 0.67 V, so decision 1
       takes hundreds of ns
     - A
     - VCM lowered to 0.75 V; top plates end near 0.15 V
     - Comparator bench at ss_cold, CM 0.8 V, 0.5 LSB (project row ``cmp_decide``); adc bench at
       ss_cold (``cal_periods`` and the conversion codes)
   * - DR2
     - Offset step returns floor(o), so with o = 0.99 and n* = 1.7 one search clips at 0 and the
       trim lands 1.3 LSB off
     - B
     - Second A/B pair at r + 1 when a search ends at 0 or 7 or n_A - n_B >= 4; Cb sized for n*
       in 2 to 5; offset swept in the carry bench
     - Carry bench at every corner and seed (offset -1.45 to +1.45 LSB in 0.1 LSB steps through
       the calibration rule on the measured weights); ``tests/test_calibration.py`` with o = r + 0.9
       at n* = 1.5 and 5.5; the controller bench (``ctrl_sim``) on the RTL for n* 1.5 to 5.5
   * - DR3
     - Calibration flips and decision 1 race the sampling switch's turn-off; a 1 % loss of the P
       main-LSB step is 1.3 trim codes
     - B
     - Decision 1 and every flip wait for the first DLY_OUT after the CLK fall, and one more delay
       passes before a trial's first decision
     - The adc post step compares TOPP - TOPN 20 ns after each flip (``flip_step_lsb``) with the
       step that the run's own capacitors, extracted wiring and junctions give for the plate
       steps that the run shows (``flip_predicted_lsb``); project rows ``flip_residue`` and
       ``flip_residue_mismatch`` (0.05 LSB) at every corner and seed (see L4)
   * - DR4
     - Carry steps defined on codes 32k + 31, which stay at 1 LSB and never see code 512
     - B
     - The carry steps are the 30 widths of codes 64j - 1 and 64j
     - ``tests/test_sar.py`` (ideal weights with E = +0.5 give exactly those 30 codes at 1.5 LSB);
       the carry bench uses the same code list
   * - DR5
     - Droop budget of 0.35 nA gives 0.41 LSB over a conversion
     - B
     - P-side off-current at most 0.2 nA at ff_hot, VIN 1.35 V, top plate 0.15 V
     - ``droop`` row at ff_hot; project row ``switch_off_current``
   * - DR6
     - Kickback residues add up on the floating top plates
     - B
     - Residue at most 0.1 LSB after nine one-way decide-reset cycles; every comparator node is
       reset each cycle
     - Kickback bench (``residue_lsb``, project row ``cmp_residue``); adc bench at every corner
       (``inl_typ``, ``model_match_typ``, ``model_match_corners``); the kickback during a
       decision is M1
   * - DR7
     - Discharge cascode of the bootstrapped switch sees 2.2 to 2.3 V at ss_cold
     - B
     - Middle node of the stack held at VDD while tracking
     - Switch bench prints the largest Vgs, Vgd, Vds and junction bias at every corner (project
       rows ``switch_stress``, ``switch_stress_gate``, ``switch_junctions``)
   * - DR8
     - Transmission gates on the sub plate have a dead band at ss_cold
     - B
     - Trim capacitor bottom node on an nfet to VSS, precharged to VREF and floating when off
     - Carry bench in conversion order prints the largest change of trim node minus sub plate
       over the bit cycles of off bits (``trim_node_lag_mv``) at every corner; on the extracted
       array an off node follows the sub plate through its own 1.9 to 6 fF of wiring, which the
       carry rows include
   * - DR9
     - Same-side top-to-sub coupling adds to the bridge and moves the carry 1 LSB a femtofarad
     - B
     - Cx at most 0.2 fF by layout, a wire load in the schematic, Cb set from the extraction
     - The cdac is drawn and extracted. Its own bench (``signoff/cdac.toml``, row ``coupling``)
       reads 0.114 to 0.115 fF a side over the four corners, and the extraction holds 0.113 fF.
       The bridge (4.145 um) was set from the extraction at both capacitor corners: ideal code
       3.20 at ff_hot to 4.10 at ss_cold (row ``ideal_code``, 2 to 5). The carry rows run on the
       extraction at every corner and seed (``signoff/raja_bridge.toml``)
   * - DR10
     - SNDR budget closed at 58.3 dB, not 59
     - C
     - Comparator noise at most 0.19 LSB rms at 125 C
     - Comparator ``.noise`` estimate at ss_hot and ff_hot (project row ``cmp_noise_hot``:
       0.178 LSB at ss_hot, 0.221 LSB at ff_hot, missed and listed as pending); the model bench
       takes that noise at every corner and gives the SNDR (rows ``sndr`` and ``sndr_stretch``)
   * - DR11
     - Offset sigma of 1 LSB would cost 7.5 % of full scale in input capacitance
     - C
     - Offset sigma at most 2 LSB, top-plate parasitic at most 17 fF a side
     - Comparator bench prints its input capacitance in reset (``cin_ff``); the adc deck prints
       the gain (1.022 at tt)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R2.1
     - DLY_IN rises again before the delay cell has reset, so the cell gives no new edge and the
       conversion stalls, or a partly reset chain gives a short delay
     - B
     - The controller raises DLY_IN only while VALID is high and DLY_OUT is low. The delay cell
       clears its output only once its ramp node is back above a high threshold (a NOR latch
       between a low and a high threshold detector), so every stage has reset when DLY_OUT falls
     - Delay cell bench restarts 2 ns after the output falls (project row ``delay_restart``);
       ``ctrl_sim`` with a 1 ns comparator and a 3 ns delay-cell reset; the edge deck runs the
       whole converter with the controller's bridges at 10 ps
   * - R2.2
     - At n* = 5 with o = 0.5 both search pairs touch an end and no rule sets TRIM
     - B
     - If neither pair stayed off the ends, the pair with the smaller abs(n_A - n_B) is kept
       (the first on a tie)
     - ``ctrl_sim`` sweeps n* from 1.5 to 5.5 with offsets in 0.05 LSB steps including v = 0.5;
       ``tests/test_calibration.py``

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - L1
     - A device that switches rail to rail sees the whole 1.98 V supply, so 1.95 V across a
       device cannot hold there; the switch read 2.028 V (Vds) and 2.035 V (gate) at ff_hot and
       2.041 and 2.039 V at slow, -40 C, 1.98 V
     - B
     - Budget split by supply: 1.95 V at 1.62 and 1.8 V, the supply plus 50 mV (2.03 V) at
       1.98 V. Edge overshoot that coupled through the stack's and the NOR's gates is damped by
       small MIM loads on track_b and track_f, and the pump nodes are precharged
     - Switch bench, project rows ``switch_stress``, ``switch_stress_gate`` and
       ``switch_stress_source`` at tt, ss_cold and ss_hot, their ``_high_supply`` twins at
       ff_hot, and the crossing rows ``switch_stress_slow_high_supply``,
       ``switch_stress_gate_slow_high_supply`` and ``switch_stress_fast_cold``
   * - L2
     - The carry bench wrote PWL times with four significant digits, so from 10 us on the trim
       and precharge edges collapsed onto the track edge
     - B
     - Full-precision times; the bench fails on ngspice's non-increasing PWL warning
     - Carry bench at every corner and seed; ``tests/test_carry_deck.py``
   * - L3
     - Calibration time and offset were judged without mismatch, where the offset is zero and
       the second search pair never runs
     - B
     - Locked row ``cal_periods_mismatch``; the offset is printed with the seeds
     - Adc bench with its two seeded samples at every corner
   * - L4
     - DR3's comparison of the flip residues with the capacitors was not made
     - B
     - The adc post step solves the charge on the floating top, sub and trim nodes for the plate
       steps that the run shows, with the run's own capacitors and junctions read from ngspice
     - Project rows ``flip_residue`` and ``flip_residue_mismatch`` (0.05 LSB) at every corner
       and seed; ``tests/test_flips.py``
   * - L5
     - Calibration resolution is one trim code, so a carry goal of 1 +- 0.25 LSB needs a pick
       within half a code
     - C
     - None. On the extracted array a trim code moves the carry step by 0.20 to 0.22 LSB (not
       the planned 0.25), so a pick one code off costs at most about 0.2 LSB
     - Model bench at every corner: 100 seeded calibrations under comparator noise on the
       array's measured weights (``trim_error_max_codes``) and one calibration on each of 100
       seeded unit-capacitor draws (``trim_error_mismatch_max_codes``); figures in the
       datasheet
   * - L6
     - Comparator energy was judged at tt only and reads 0.646 pJ at ff_hot against the 0.6 pJ
       budget
     - C
     - The energy is printed at every corner; the budget stays a tt figure because power has
       wide margin (about 4 uW against 30 uW)
     - Stretch row ``cmp_energy_corners`` at every corner; the design notes give the ff_hot
       figure
   * - L7
     - Eight inputs spread evenly over 0.9 of full scale lie 131 codes apart and alias the
       64-code carry error, so the untrimmed INL could not show it
     - B
     - The inputs lie 136 codes apart and step through the carry period by 8 codes
     - Adc bench (``inl_typ``, ``inl_corners``, ``inl_untrimmed``) at every corner and seed
   * - Crossings
     - At fast, -40 C, 1.98 V the delay cell gave 17.4 ns against its 25 ns floor; at slow,
       -40 C, 1.98 V the switch's pairs went past 2.03 V
     - B
     - The delay ramp falls through a poly resistor (30 to 82 ns over the corners); the switch
       as in L1
     - Project rows ``delay_range_fast_cold`` and the switch crossing rows; every block's
       shortest bench and the adc bench at the five crossings (``make crossings``, recorded on the
       Crossings page)

Review of the model and the controller's flow
---------------------------------------------

Building the model's agreement with the transistor codes and the controller's timing found
four more faults. The model's codes first differed from the transistors' by 2 codes at tt
with the seeds and at ff_hot, and the flow first closed with -0.43 ns of setup slack.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - M1
     - When the comparator's tail is released, its input pair kicks both top plates up by
       4 to 8 mV. A plate on VREF was held through a PMOS of twice the resistance of the NMOS
       that holds a plate on ground, so the side with more plates on VREF took twice the kick
       (7.2 against 3.8 mV at tt) and the late decisions of a conversion were wrong by up to
       1.4 LSB, depending on which plates had switched
     - B
     - The plate driver's PMOS was widened to 4.5 um, the NMOS's resistance at ss_hot, which
       held at 1.62 and 1.8 V but not at slow, -40 C, 1.98 V, where the NMOS's gate sees more
       drive; both devices are now three times wider (13.5 and 3 um), so a plate holds faster
       than the kick whatever their ratio
     - Adc bench at every corner and seed (``model_match_typ``, ``model_match_corners``,
       ``inl_typ``, ``inl_corners``) and project row ``model_match_slow_high_supply`` at slow,
       -40 C, 1.98 V; design notes, plate driver
   * - M2
     - With mismatch the comparator's offset moves with the common mode: at ff_hot with the
       first seed the calibration measured 3.25 LSB at 0.69 V, while the conversions' late
       decisions near 0.19 V saw 4.45 LSB, so a model with one offset was 2 codes off
     - B
     - The adc post step measures the offset twice in the same run, from the calibration's
       decisions and from the untrimmed pass's decisions below 0.3 V, and the model takes it
       along the common mode; the trimmed codes that the rows compare are used for neither
     - Rows ``model_match_typ`` and ``model_match_corners``; ``tests/test_adc_offset.py``
   * - M3
     - VALID was the OR of the comparator's outputs, so a rising OUTP led it by one gate. The
       controller's outp logic takes 0.95 ns to its registers against a 0.74 ns clock tree, so
       at the slow Liberty corner a 1 decision would have been stored as 0 (setup -0.43 ns).
       The mixed simulation could not show it, because its bridges delay OUTP and VALID alike
     - A
     - VALID is held back by two long-channel inverters (OUTP leads it by 1.40 ns at fast,
       -40 C, 1.98 V and 3.2 ns at ss_cold), and the controller's constraints take a 1 ns lead
     - Project rows ``valid_lead`` and ``valid_lead_fast_cold`` (comparator bench); rows
       ``ctrl_setup`` and ``ctrl_hold`` (flow at the slow and fast Liberty corners, 5 % derate)
   * - M4
     - The comparator bench searched the trip point over +-30 mV only, so a larger offset read
       as 30 mV and nothing said so
     - C
     - The search spans +-250 mV, and the model bench fails on a trip point at the end of the
       range
     - ``tests/test_model_bench.py``; the planted fault ``comparator_pair_bulk`` (an offset of
       about 100 mV) is caught by the ``sndr`` row


Review of the built specification
---------------------------------

With every row met at every corner on the two fixed seeds, the built converter was reviewed by
reading the cells, the benches, the controller and the flow, by plotting one conversion at slow,
-40 C, 1.62 V, and by rerunning the comparator with more seeds, a staircase of inputs around
mid-scale, the routed controller at four Liberty corners and the calibration rule under the
comparator's noise. A second reading checked the plan's new parts (P1-P5) by hand calculation.
The figures in the last column come from the CI run of commit 1ee5969 (``bash .ci/run`` on a
clean clone with an empty HOME) that the README's results name; the rows of the comparator's
offset change, residue and energy are now on benches of their own (``cmp_offset``,
``cmp_kickback``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - S1
     - The comparator's offset moved with the falling common mode under mismatch: over eight
       seeds -5.33 to +2.07 LSB from CM 0.75 to 0.15 V at ff_hot, -1.18 to +0.48 at ss_hot; a
       staircase at ff_hot, first seed, never gave code 512, and in the model four of six such
       draws lost codes. No row saw it: without mismatch the change is zero, the eight DC inputs
       never land on a major carry, and the model took the mismatch-free offset curve
     - A
     - The latch's own offset reached the input over a preamplifier gain that collapses once
       DP and DN pass the pair's saturation edge at a low common mode (found with single-device
       gate offsets). The latch input devices are nfet_01v8_lvt 8/0.15 um, which start the latch
       with DP at 0.49 V instead of 0.79 V, and the tail is 3/1 um to keep the decision at
       ss_cold; no bias was added. The model takes each seed's own comparator curve and
       capacitors, and its 100 draws draw an offset curve from the eight-seed covariance. The
       adc bench's seeded runs convert a 0.25 LSB ramp across the 512 carry after trim
     - Project rows ``cmp_offset_shift`` (offset bench) and ``cmp_decide_mismatch``
       (comparator bench), eight seeds, every corner; ``sndr_seeds`` and ``dnl_seeds`` (model
       bench, fixed seeds); ``major_carry_codes`` and ``major_carry_width`` (adc bench, fixed
       seeds); planted fault ``comparator_latch_input_size``; design notes, comparator. Now 0.104 LSB (ff_hot seed 6),
       13.84 ns, 58.71 dB, 0.33 LSB, no code missing and the widest 1.26 LSB at the 512 carry
   * - S2
     - Kickback flipped late decisions at slow, -40 C, 1.98 V: decisions 0.62 LSB from balance
       went the wrong way, because the plate driver's pfet held its plate with Vsg = VREF while
       the nfet's gate saw the whole supply
     - B
     - Every stage of the plate driver runs on VREF, a pre-inverter swings the output gates
       between VSS and VREF, and the output nfet is sized for Vgs = VREF
     - Project rows ``kickback_sign`` (every corner) and ``kickback_sign_slow_high_supply``
       (adc post step, largest abs(TOPP - TOPN) at the start of a decision against its sign,
       runs without mismatch); plate driver bench. Now 0 LSB everywhere, and the model's codes
       match the transistors' at slow, -40 C, 1.98 V
   * - S3
     - The routed controller timed with the ss_n40C_1v60 Liberty had -0.054 ns of setup slack;
       the flow timed ss_100C_1v60 only
     - B
     - The flow repairs and times ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95;
       clock trees for clk and valid only, a copy of the delay toggle for dly_in, sizing across
       footprints
     - Project rows ``ctrl_setup`` and ``ctrl_hold``, the worst over the four corners;
       ``tests/test_flow_reports.py`` (four corners, and a missing corner fails); design notes,
       controller flow. Now +0.081 ns setup (ss_n40C_1v60) and +0.172 ns hold
   * - S4
     - Calibration under the comparator's noise could pick a code that fails the carry row (0.27 %
       of calibrations at ff_hot, first seed); the carry bench calibrated without noise
     - B
     - See P1
     - Carry bench: the rule under the corner's ``.noise`` figure from the same bench, 1000
       seeded calibrations at each of its 30 offsets, carry_min and carry_max the worst over all,
       the trim error printed beside them (rows ``carry_min``, ``carry_max``). Now 0.636 to
       1.389 LSB (1.483 in the run of 1d09a44: one pick of code 5 in 30000 at ff_hot, second
       seed, which the noise instance's new mismatch draw no longer gives; README); one crossing
       misses (Crossings page)
   * - S5
     - The power figure came from a 0.8 ns resample that aliased the switching spikes
     - C
     - Power is integrated on the simulator's own time points
     - ``tests/test_linearity.py`` (a 0.2 ns pulse of known charge, cut pulses, both orders,
       garbled inputs fail); row ``power``, now 7.11 uW at tt
   * - S6
     - The comparator's offset spread (sigma 2.4-2.5 LSB) reached the calibration's range: the
       offset code clamped at +-7 and both searches clipped beyond about +-7.9 LSB
     - C
     - The offset code is held to +-10 (at most 11 raised sub units) and the second pair steps
       toward the first pair's spread
     - Controller bench (``ctrl_sim``) with offsets to +-10.5 LSB; ``tests/test_calibration.py``;
       project row ``cal_offset_trim``: two transistor-level calibrations at tt with the inputs
       held 9 LSB apart, one of each sign, against the run with shorted inputs: codes 3, 3 and 3
   * - P1
     - Five to seven votes a trial still leave a pick of code 1 likelier than the carry bench's
       3e-5 at ff_hot (8e-5 with seven)
     - A
     - Nine votes a trial and one confirmation period per kept search, which re-tries the code
       that the result rests on and needs six votes of nine against to overturn it: 0.014
       expected bad picks over the carry sweep at the review's case. Calibration ends 10 periods
       after the release, or 16 when the second pair runs
     - ``tests/test_calibration_noise.py`` (the rule's expected failures over the same sweep,
       exact); the carry bench under noise (S4); ``ctrl_sim``; ``cal_periods_mismatch``
   * - P2
     - A saturated tail current source has no headroom at ss_cold with CM 0.8 V (about 6 mV)
     - B
     - No current source was added: S1's cause was the latch, and the tail stays a switch at
       ss_cold (20 mV under VDD when the latch starts, against 26 mV before) and a limit where
       there is headroom
     - Project rows ``cmp_decide`` and ``cmp_decide_mismatch`` (ss_cold, CM 0.8 V): 13.42 and
       13.84 ns
   * - P3
     - The extracted array alone gives a gain of 1.032 at ff_hot, so a 3 % row on the drawn core
       fails by construction
     - B
     - A 5 % gain row on the extracted core, with the full scale that the datasheet states
     - Not yet covered: it comes with the drawn leaves, which are not built yet
   * - P4
     - A pre-inverter on VREF with the pfets' n-wells on VDD keeps most of S2's supply
       dependence (3.6 times weaker pfet at 1.98 V at ss, -40 C)
     - B
     - The VREF-domain pfets have their n-wells on VREF
     - Project row ``plate_hold_supply`` (hold resistances at 1.98 V against 1.62 V, 1.000 at
       every corner); S2's rows
   * - P5
     - A transistor-level controller does not fit in CI (about 5,000 MOS, one to one and a half
       hours a run)
     - B
     - The macro's transistor-level conversion becomes a recorded make target; CI keeps the
       controller in d_cosim
     - Not yet covered: it comes with the assembled macro, which is not built yet


Review of the robust converter
------------------------------

Main at dd41d97, before its issue was closed: a clean-clone CI with an empty HOME (with twelve
review runs beside it) and the mid-scale staircase of the built specification's review, at ff_hot
and ss_cold with seeds 1 to 6, were run; the comparator, plate driver, controller and benches
were read, and one conversion at ss_cold was plotted. The staircase lost no code in any of the
twelve runs, so S1 held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - T1
     - The ``out_of_reach`` entries of ``switch_junctions`` and ``cmp_noise_hot`` are sentences,
       not records, so every run prints that there is no file
     - B
     - One short record file an attempt (the change as a diff against the cell, and the figures
       it gave with the run that made them), named in the row
     - Not yet covered: it belongs to the work on the comparator's quiet mode, which is not
       built yet
   * - T2
     - CI took 46 to 52 minutes against 30: the seeded converter runs set the rows' time, and
       the comparator fault reran the 32 seeded runs of its row on two cores
     - B
     - The comparator deck is split so that a transient simulates only the instance it needs
       (every transient had simulated all three instances: 30 s of trip search at tt where the
       decision instance alone takes 6 s); the offset change along the common mode is a bench of
       its own (``cmp_offset``, 3 s a run), and the three comparator faults rerun ``cmp_offset``
       or ``cmp_kickback``; the carry and edge decks step up to 4 ns. The seeded converter runs
       are unchanged: each of their parts is a row's (the untrimmed pass the offset and the
       model's agreement, the calibration, the trimmed pass the INL, the servo and 0.25 LSB ramp
       the major carry)
     - The CI run of commit 1ee5969 (``bash .ci/run`` on a clean clone with an empty HOME,
       nothing else running): 25 min 44 s, of which 24 min 20 s of rows and 43 s of planted
       faults, all five caught; design notes, comparator
   * - T3
     - CLK was given as 500 kHz alone; with 1 µs low (50 %) some ss_cold draws lose the tenth
       decision (issue 20's runs, not rerun)
     - C
     - README and datasheet give 500 ns high, 1.5 µs low
     - Documents; no run
