Crossings
=========

The four named corners put process, supply, temperature and the passives at matching
extremes. A crossing moves one of them to the other end: slow transistors at the high supply,
fast ones at the low supply or cold, and transistors at one extreme with resistors and
capacitors at the other. The crossings are not sign-off corners and do not run in CI; each
block's shortest bench runs once at each of them before the corners count as closed.

``sweeps/crossings.toml`` includes ``signoff/raja_bridge.toml``, and with it the locked
limits file (``signoff validate sweeps/crossings.toml`` reads it; the locked droop row is
judged in the droop runs below). It adds two corners:

``ss_cold_passives_low``
   slow transistors, 1.62 V, -40 C, resistors and capacitors low

``ff_hot_passives_high``
   fast transistors, 1.98 V, 125 C, resistors and capacitors high

``sweeps/crossings.sh`` runs ``signoff sim sweeps/crossings.toml BENCH --corner CORNER
[--at VALUE] --out build/crossings/TAG`` for each bench in its list and each crossing below,
one run at a time, and exits 1 if any run fails or misses a row. ``make crossings`` runs it
for every bench in its list.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Arguments
   * - slow, -40 C, 1.98 V
     - ``--corner ss_cold --at vdd=1.98``
   * - fast, 125 C, 1.62 V
     - ``--corner ff_hot --at vdd=1.62``
   * - fast, -40 C, 1.98 V
     - ``--corner ff_hot --at temp=-40``
   * - slow, -40 C, 1.62 V, passives low
     - ``--corner ss_cold_passives_low``
   * - fast, 125 C, 1.98 V, passives high
     - ``--corner ff_hot_passives_high``

``--corner`` replaces each row's own corners, so rows that the project judges at one corner
only (``switch_power`` and ``cmp_energy`` at tt, ``switch_off_current`` at ff_hot,
``cmp_noise_hot`` at 125 C) are judged at every crossing here. The figures for the switch and
delay cell benches come from one run of ``sweeps/crossings.sh`` without mismatch, with the
sampling switch and delay cell of this design; it exited 1 on the misses listed below. The
comparator, plate driver, droop, carry, model and converter figures were all rerun on 25
December 2026 after the comparator's redesign, the plate drivers' move to VREF and the new
calibration rule, and replace every earlier figure of those benches; each section names its
run. The carry, model and converter runs are on the extracted array, with the fixed mismatch
seeds as well as without, and the comparator runs with its eight seeds.

Sampling switch
---------------

Bench ``bootstrap_switch``. Stress is the largest voltage across any device pair over the
cycle; the limit is 1.95 V at 1.62 and 1.8 V and 2.03 V at 1.98 V. At the time of this run the
project's rows still carried 1.95 V at every corner, so the 1.98 V crossings printed as missed
there; the rows are now split by supply, and the slow, -40 C, 1.98 V and fast, -40 C, 1.98 V
cases are rows of their own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vmax_ds_v
     - vmax_gd_v
     - vmax_gs_v
     - vmax_junction_fwd_v
     - settle_time_ns
     - off_current_na
     - power_uw
   * - ss_cold, vdd=1.98
     - 2.009
     - 2.009
     - 2.010
     - 0.120
     - 14.9
     - 0.00014
     - 0.47
   * - ff_hot, vdd=1.62
     - 1.645
     - 1.647
     - 1.645
     - 0.088
     - 17.4
     - 0.0077
     - 0.99
   * - ff_hot, temp=-40
     - 2.011
     - 2.013
     - 2.011
     - 0.102
     - 8.8
     - 0.00015
     - 0.39
   * - ss_cold_passives_low
     - 1.715
     - 1.662
     - 1.662
     - 0.116
     - 19.6
     - 0.00015
     - 0.24
   * - ff_hot_passives_high
     - 2.000
     - 2.002
     - 2.000
     - 0.109
     - 15.5
     - 0.0073
     - 2.14

Stress holds at every crossing. ``switch_junctions`` (max 0 V) is missed at every crossing as
at the named corners: sub-nanosecond forward peaks of 0.09-0.12 V at turn-off, mostly the
pass device's gate coupled below VSS (see the design notes).

Delay cell
----------

Bench ``delay_cell``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - td_ns
     - reset_ns
     - restart_ratio
     - static_uw
   * - ss_cold, vdd=1.98
     - 58.2
     - 1.07
     - 0.9999
     - 0.0005
   * - ff_hot, vdd=1.62
     - 35.8
     - 0.94
     - 1.0000
     - 0.139
   * - ff_hot, temp=-40
     - 33.5
     - 0.75
     - 1.0000
     - 0.0003
   * - ss_cold_passives_low
     - 50.6
     - 1.47
     - 0.9999
     - 0.0002
   * - ff_hot_passives_high
     - 50.0
     - 0.78
     - 1.0000
     - 0.300

Every delay row holds. The named corners give 30.3 ns (ff_hot) to 81.5 ns (ss_cold); before
the resistor ramp, fast, -40 C, 1.98 V gave 17.4 ns.

Comparator
----------

Bench ``comparator`` with the redesigned latch (nfet_01v8_lvt 8/0.15 um input devices, 3/1 um
tail), from ``sweeps/crossings.sh comparator droop`` on 25 December 2026: the nominal comparator
and the eight fixed mismatch seeds at each crossing (the seeds' worst decision). The comparator
deck has since been split in three, each deck with only the instance it needs: the energy and
residue columns come from bench ``cmp_kickback`` and the offset change from CM 0.75 to 0.15 V
(the seeds' worst) from bench ``cmp_offset``, both from ``sweeps/crossings.sh cmp_offset
cmp_kickback`` on 25 December 2026 after the split. Energy and offset change read as before the
split; the residue, now taken with the inputs 2 LSB from zero instead of from the trip point of
another instance, moved by at most 0.00002 LSB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - decide_ns
     - decide_ns, 8 seeds
     - valid_lead_ns
     - noise_lsb
     - energy_pj
     - residue_lsb
     - cin_ff
     - offset change, 8 seeds (LSB)
   * - ss_cold, vdd=1.98
     - 3.42
     - 3.44
     - 1.72
     - 0.120
     - 0.680
     - 0.00003
     - 7.19
     - 0.091
   * - ff_hot, vdd=1.62
     - 4.16
     - 4.21
     - 2.47
     - 0.236
     - 0.544
     - 0.00006
     - 7.82
     - 0.078
   * - ff_hot, temp=-40
     - 2.63
     - 2.65
     - 1.40
     - 0.149
     - 0.712
     - 0.00001
     - 7.86
     - 0.065
   * - ss_cold_passives_low
     - 13.42
     - 13.84
     - 3.22
     - 0.104
     - 0.406
     - 0.00005
     - 7.64
     - 0.065
   * - ff_hot_passives_high
     - 2.74
     - 2.76
     - 1.70
     - 0.254
     - 0.908
     - 0.00003
     - 7.48
     - 0.104

The offset change along the common mode (``cmp_offset_shift``, 0.3 LSB) and the decision
(15 ns) hold at every crossing with the seeds; the slowest decision is 13.84 ns at slow, -40 C,
1.62 V with low passives, as at ss_cold. Two rows miss, as at the named corners:
``cmp_noise_hot`` reads 0.236 LSB at fast, 125 C, 1.62 V and 0.254 LSB with high passives,
against 0.19 (pending, out of reach at ff_hot with 0.254 LSB), and ``cmp_energy``, a budget that
the project judges at tt only, reads 0.680 to 0.908 pJ at the 1.98 V crossings against 0.6 pJ.
VALID trails the outputs by 1.40 ns or more everywhere. Because ``valid_lead_fast_cold`` carries
``at = {temp = -40}``, the run at fast, 125 C, 1.62 V also simulated fast, -40 C, 1.62 V, which
is not a crossing of the list: there the input capacitance in reset reads 8.26 fF against the
8 fF budget of ``cmp_input_cap``, and the comparator before the redesign read the same. No row
judges that case; it stays open for the drawn comparator, whose input capacitance is measured
on its extraction.

Droop
-----

Bench ``droop`` (locked row ``droop``, max 0.25 LSB), from the same run, with the plate drivers
on VREF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - droop_lsb
   * - ss_cold, vdd=1.98
     - 0.0006
   * - ff_hot, vdd=1.62
     - 0.0003
   * - ff_hot, temp=-40
     - 0.0007
   * - ss_cold_passives_low
     - 0.0009
   * - ff_hot_passives_high
     - 0.0002


Plate driver
------------

Bench ``plate_driver``, the driver on VREF with its pre-inverter and its n-wells on VREF, from
``sweeps/crossings.sh plate_driver`` on 25 December 2026: a 16-unit plate's settling to 0.1 LSB
after either edge (``plate_settle``, 15 ns), both hold resistances at 1.62 and 1.98 V and their
ratio between the supplies (``plate_hold_supply``, 1.1), and the driver's static current from
VREF with its plate low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_ns
     - hold up / down at 1.62 V (ohm)
     - hold up / down at 1.98 V (ohm)
     - supply ratio
     - static_low_na
   * - ss_cold, vdd=1.98
     - 3.78
     - 454 / 258
     - 454 / 258
     - 1.000
     - 0.00
   * - ff_hot, vdd=1.62
     - 1.41
     - 218 / 297
     - 218 / 297
     - 1.000
     - 13.67
   * - ff_hot, temp=-40
     - 1.95
     - 304 / 198
     - 304 / 198
     - 1.000
     - 0.01
   * - ss_cold_passives_low
     - 3.17
     - 454 / 258
     - 454 / 258
     - 1.000
     - 0.01
   * - ff_hot_passives_high
     - 1.61
     - 218 / 297
     - 218 / 297
     - 1.000
     - 13.53

Every row holds at every crossing: the hold resistances do not move with the supply at all.

Bridge array
------------

Bench ``carry`` on the extracted array, two seeded samples at each crossing, from
``sweeps/crossings.sh carry`` on 25 December 2026, with the plate drivers on VREF, the
redesigned comparator and the calibration rule of nine votes a trial with its confirmation. At
each of the 30 offsets of its sweep the bench calibrates 1000 times under the comparator noise
that its own ``.noise`` run gives at that crossing; each cell gives the range over the two
samples, the step figures are the worst over all 30000 calibrations, and the expected failures
are the rule's exact count of calibrations that break a carry row. The capacitor corner moves
the MIM against the wiring that the extraction fixes, so the ideal code follows ``cap`` and not
the transistors. These runs took the bit weights with steps of at most 0.5 ns; the carry deck now
steps up to 4 ns, which moved every weight by at most 4e-4 LSB at tt (design notes, bridge array
and carry bench), and the crossings were not rerun for it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - step_min_lsb
     - step_max_lsb
     - code 0 / code 7 mean step
     - trim_step_lsb
     - ideal_code
     - noise_lsb
     - codes picked
     - expected failures
   * - ss_cold, vdd=1.98
     - 0.636-0.659
     - 1.093-1.323
     - 0.05-0.06 / 1.62-1.63
     - 0.224
     - 3.91-3.95
     - 0.115-0.117
     - 3-5
     - 3.2e-10-3.8e-10
   * - ff_hot, vdd=1.62
     - 0.656-0.675
     - 1.284-1.303
     - 0.34-0.35 / 1.72-1.73
     - 0.197
     - 3.14-3.19
     - 0.241-0.245
     - 2-4
     - 0.00024-0.013
   * - ff_hot, temp=-40
     - 0.659-0.675
     - 1.288-1.303
     - 0.34-0.35 / 1.72-1.73
     - 0.197
     - 3.13-3.19
     - 0.152-0.154
     - 2-4
     - 6.5e-10-5.3e-08
   * - ss_cold_passives_low
     - 0.667-0.695
     - 1.292-1.311
     - 0.35-0.36 / 1.72-1.73
     - 0.196
     - 3.11-3.17
     - 0.094-0.098
     - 2-4
     - 2.1e-10-2.2e-10
   * - ff_hot_passives_high
     - 0.414-0.648
     - 1.300-1.315
     - 0.04-0.06 / 1.61-1.63
     - 0.224-0.225
     - 3.93-3.98
     - 0.258-0.261
     - 2-5
     - 0.0077-0.14


One crossing misses a row. At fast, 125 C, 1.98 V with high passives the first seed's
calibrations picked code 2 a few times in 30000 against an ideal code of 3.93, and code 2 gives a
smallest carry step of 0.414 LSB against ``carry_min``'s 0.5 (the rule expects 0.14 such
calibrations there). The comparator's noise there is 0.26 LSB, up from 0.22 before its redesign,
and the trim step is 0.224 LSB, so code 2 lies 0.43 LSB from the balance that the search looks
for, within two sigma of the noise. The named corners hold (the worst expected count is 0.042, at ff_hot with the second seed). The fix
that the design review named first, a calibration mode that lengthens the comparator's
integration, is not built yet.

Model
-----

Bench ``model`` at each crossing, with that crossing's block runs, without mismatch and with the
two fixed seeds (each seed with its own comparator offset curve and capacitors), from
``sweeps/crossings.sh model`` on 25 December 2026; the two crossings of other passives were
rerun after the bench learned to take the offset spread of the named corner with the same
transistors (design notes, model). The first calibration under noise sets the trim code of the
sine.

.. list-table::
   :header-rows: 1

   * - Crossing
     - sndr_db
     - sndr_db, seeds
     - lowest of 100 draws (dB)
     - dnl_full_max_lsb, seeds
     - comparator_noise_lsb
     - ideal_code
     - trim_code
   * - ss_cold, vdd=1.98
     - 59.97
     - 60.43 to 60.50
     - 59.56
     - 0.132 to 0.135
     - 0.120
     - 3.89
     - 3
   * - ff_hot, vdd=1.62
     - 59.15
     - 59.02 to 59.05
     - 58.18
     - 0.174 to 0.199
     - 0.236
     - 3.12
     - 3
   * - ff_hot, temp=-40
     - 60.28
     - 60.02 to 60.21
     - 59.29
     - 0.174 to 0.211
     - 0.149
     - 3.12
     - 3
   * - ss_cold_passives_low
     - 60.72
     - 60.54 to 60.58
     - 59.69
     - 0.139 to 0.210
     - 0.104
     - 3.09
     - 3
   * - ff_hot_passives_high
     - 58.48
     - 58.80 to 58.83
     - 58.07
     - 0.119 to 0.144
     - 0.254
     - 3.91
     - 3

``sndr`` (56 dB), ``sndr_seeds`` (56 dB) and ``dnl_seeds`` (0.5 LSB) hold at every crossing;
``sndr_stretch`` (59 dB) misses at fast, 125 C, 1.98 V with high passives (58.48 dB), where the
comparator's noise is 0.254 LSB.

Converter
---------

Bench ``adc``, the whole converter with its controller, on the extracted array, at every
crossing, without mismatch and with the two fixed seeds, from runs of ``signoff sim
sweeps/crossings.toml adc --corner CORNER [--at VALUE] -j 1 --out build/crossings/TAG`` (the
commands of ``sweeps/crossings.sh``, started side by side) on 25 December 2026, with the plate
drivers on VREF, the redesigned comparator and the calibration of nine votes a trial. INL is
over the eight DC inputs after the controller's own calibration; cells with two figures give
the nominal run first and then the range over the seeds. The seeded runs also servo onto the
511 to 512 carry after trim and ramp 27 inputs 0.25 LSB apart across it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - inl_max_lsb
     - cal_periods
     - trim_code
     - offset_lsb (seeds)
     - gain
     - flip_error_max_lsb
     - model_err_max_lsb
     - wrong_sign_max_lsb
     - carry codes missing; widest (seeds, LSB)
     - power_uw
   * - ss_cold, vdd=1.98
     - 0.405; 0.464
     - 10; 10 to 16
     - 3; 4
     - -4.00 to 2.88
     - 1.023
     - 0.005; 0.006 to 0.007
     - 0; 1
     - 0.00
     - 0; 1.25 to 1.50
     - 8.52
   * - ff_hot, vdd=1.62
     - 0.464; 0.393 to 0.417
     - 10; 16
     - 3; 3
     - -4.00 to 2.75
     - 1.032
     - 0.007; 0.008 to 0.012
     - 1; 1
     - 0.00
     - 0; 1.01 to 1.26
     - 7.92
   * - ff_hot, temp=-40
     - 0.429; 0.393
     - 10; 16
     - 3; 3
     - -4.00 to 2.88
     - 1.032
     - 0.007; 0.009 to 0.011
     - 0; 1
     - 0.04
     - 0; 1.01 to 1.26
     - 8.10
   * - ss_cold_passives_low
     - 0.429; 0.393
     - 10; 10 to 16
     - 3; 2 to 3
     - -3.88 to 3.00
     - 1.032
     - 0.006; 0.006 to 0.010
     - 0; 0 to 1
     - 0.00
     - 0; 1.01
     - 5.25
   * - ff_hot_passives_high
     - 0.405; 0.429 to 0.464
     - 10; 10 to 16
     - 3; 4
     - -4.12 to 2.50
     - 1.023
     - 0.006; 0.006 to 0.007
     - 0; 1
     - 0.00
     - 0; 1.00 to 1.25
     - 15.64


One row misses at one crossing. At slow, -40 C, 1.98 V with the second seed the widest code on
the ramp across the 512 carry had six hits of 0.2503 LSB, 1.502 LSB against
``major_carry_width``'s 1.5; no code is missing. Six hits span a true width of 1.25 to 1.75 LSB,
and the comparator's noise there (0.12 LSB) moves each edge on the ramp; the carry bench gives that
seed's largest carry step, over all 30 carries at its trim code, as 1.32 LSB at that crossing.
A finer ramp would tell the two apart, at twice the ramp's run time. Every other converter row
holds at every crossing (inl_typ and inl_corners, cal_periods and cal_periods_mismatch, which
reaches its 16 periods when the second search pair runs, flip_residue and
flip_residue_mismatch, model_match_typ, model_match_corners and model_match_slow_high_supply,
kickback_sign, major_carry_codes, and power, 5.25 to 15.64 uW).
