raja-bridge datasheet
=====================

raja-bridge is a 10-bit, 500 kS/s fully differential asynchronous SAR ADC in SKY130 for
automotive sensor interfaces. It runs from 1.62 to 1.98 V and from -40 to 125 C, takes a 1.2 V
reference and converts ±1.2 V differential around a 0.75 V common mode. Each branch samples on
the top plate of a binary array split by a bridge capacitor and switches monotonically. After
reset the converter weighs its own bridge and sets a 3-bit trim bank on the sub plate, so that
the code widths at every 32nd code stay near one LSB over process, supply and temperature.

Functions
---------

Conversion
   The sampling switches track while CLK is high. When CLK falls the controller makes ten
   decisions, timed by the comparator's VALID and the bit-cycle delay cell, and switches one
   bottom plate down after each of the first nine. DOUT[9:0] holds the code from DONE's rise
   until the next conversion ends, and DONE falls when CLK rises. CLK is high for 500 ns and
   low for 1.5 µs in every run of the figures, apart from the one conversion that the edge bench
   cuts short on purpose. With a shorter low time, such as a 50 % duty cycle, conversions at
   slow, -40 C, 1.62 V fail on some mismatch draws, because CLK rises before the tenth decision.

Calibration after reset
   When RST_N rises with TRIM_OVR low, the controller spends one CLK period measuring the
   comparator offset with the sub array (held to ±10 LSB), then runs a three-step search of the
   trim code twice, once from each side, so that the offset cancels. Each trial takes the
   majority of nine decisions. When a search ends at code 0 or 7, or the two differ by 4 or
   more, the pair runs again one sub unit of offset further, toward the side that the first
   pair's spread shows. Each search of the pair kept is then confirmed in one more period: the
   code that its result rests on is tried again with nine decisions, and six against overturn
   it. TRIM is the rounded mean of the confirmed pair. CAL_DONE rises after 10 CLK periods, or
   16 with the second pair. The inputs must be held at the common mode until then.

Trim override
   With TRIM_OVR high at the release of RST_N the controller loads TRIM_IN[2:0] and raises
   CAL_DONE after one period. TRIM_OUT[2:0] always shows the code in use.

Over-range
   An input beyond full scale gives 1023 or 0. No code wraps.

A conversion cut short by CLK
   If CLK rises before the tenth decision, the conversion ends there. The undecided bits are set
   to the middle of the interval that is left, and DONE still rises. The next conversion is
   unaffected.

Reset at any time
   RST_N may fall in any state of conversion or calibration. While it is low every plate returns
   to VREF, the comparator is held in reset and CAL_DONE is low, and no output is unknown.
   After power-up RST_N must stay low for two CLK periods, because the sampling switches' boost
   capacitors charge during the first tracking phases.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - input
     - 1.2 V reference; the plates draw their charge from it
   * - INP, INN
     - input
     - differential input, ±1.2 V differential around 0.75 V
   * - CLK
     - input
     - sample clock, 500 kHz, high for 500 ns (tracking) and low for 1.5 µs (converting)
   * - RST_N
     - input
     - reset, active low, asynchronous; calibration follows its release
   * - TRIM_OVR, TRIM_IN[2:0]
     - input
     - load TRIM_IN instead of searching
   * - D9 ... D0 (DOUT[9:0]), DONE
     - output
     - code, most significant bit first, and its strobe
   * - CAL_DONE, TRIM_OUT[2:0]
     - output
     - calibration finished, and the trim code in use

Operating range and corners
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 15 10 10 45

   * - Corner
     - Process
     - VDD (V)
     - T (C)
     - Use
   * - tt
     - typical
     - 1.8
     - 27
     - typical figures and the budgets set at typical
   * - ss_cold
     - slow
     - 1.62
     - -40
     - slowest decisions and delays
   * - ss_hot
     - slow
     - 1.62
     - 125
     - slowest sampling switch
   * - ff_hot
     - fast
     - 1.98
     - 125
     - leakage, droop, noise and device voltages

Each row that matching bears on also runs with two fixed mismatch seeds at every corner, and
the comparator's offset along the common mode and its decision time with eight. The
crossings of the range (slow at -40 C and 1.98 V, fast at 125 C and 1.62 V, fast at -40 C and
1.98 V, and the passives at the opposite extreme from the transistors) were run outside sign-off
and are recorded on the Crossings page.

Figures
-------

Every figure comes from one run of the project's CI (``bash .ci/run`` on a clean clone of commit
1ee5969, with an empty HOME, 25 min 44 s on 8 cores), which ran ``signoff run`` on
``signoff/cdac.toml`` (SIGNOFF PASS) and on ``signoff/raja_bridge.toml`` (SIGNOFF OPEN, with
only the two rows of the
pending list failed), at the four corners above and, where a row asks for it, with the two fixed mismatch
seeds at each; where a figure was taken at several corners the worst is given. The source says
what was simulated:

- transistors, extracted array: the whole converter or the array with its drivers and
  switches, all transistor-level, with the bridge arrays as extracted from the drawn layout
  (Magic, capacitance only) and the other blocks as schematics with junction areas and estimated
  wire loads;
- schematic: one block's schematic in its own bench;
- model: the Python model, with this corner's parameters from the model bench's own block runs
  (the extracted array's weights at every trim code, the comparator's offset along the common
  mode and its noise from .noise, the switch's settling, the droop);
- RTL and flow: the controller's logic benches and its sky130_fd_sc_hd layout.

Converter
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Figure
     - Limit
     - Result
     - Worst at
     - Source
   * - INL after trim, eight DC inputs, no mismatch
     - ±1 LSB
     - 0.43 LSB
     - tt
     - transistors, extracted array
   * - INL after trim, eight DC inputs, every corner and seed
     - ±2 LSB
     - 0.49 LSB
     - ss_cold seed 2
     - transistors, extracted array
   * - codes missing across the 512 carry after trim, 27 inputs 0.25 LSB apart centred on the
       carry by a servo on the sign decision, every corner and seed
     - 0
     - 0
     - every corner and seed
     - transistors, extracted array
   * - widest code across the 512 carry after trim, its hits times the 0.25 LSB step
     - ≤ 1.5 LSB
     - 1.26 LSB
     - ff_hot seed 2
     - transistors, extracted array
   * - INL with the trim override at code 0, printed
     -
     - 1.13 LSB at tt
     - tt
     - transistors, extracted array
   * - offset, untrimmed, printed
     -
     - 0 LSB without mismatch, -3.75 to +2.75 LSB with the seeds at tt
     - tt, seed 1
     - transistors, extracted array
   * - calibration time after the release of RST_N
     - ≤ 16 periods
     - 10 periods, 16 when the second pair runs (the first seed at every corner, the second at ff_hot)
     - every corner
     - transistors, extracted array
   * - trim code with the inputs held 9 LSB apart, either way, against the code with shorted
       inputs
     - within 1 code
     - 3, 3 and 3: no shift (offsets of +8.81 and -8.81 LSB seen by the comparator)
     - tt
     - transistors, extracted array
   * - power at 500 kS/s, supply and reference, without the controller, integrated on the
       simulator's own time points
     - ≤ 30 µW
     - 7.11 µW
     - tt
     - transistors, extracted array
   * - model codes against transistor codes, no mismatch
     - ±1 LSB
     - 0 LSB
     - tt
     - model and transistors of the same run
   * - model codes against transistor codes, every corner and seed
     - ±1 LSB
     - 1 LSB
     - six of the eight seeds, at every corner
     - model and transistors of the same run
   * - model codes against transistor codes at slow, -40 C, 1.98 V
     - ±1 LSB
     - 0 LSB
     - that crossing
     - model and transistors of the same run
   * - smallest carry step after trim, worst of 1000 calibrations under the comparator's noise at
       each of 30 offsets
     - ≥ 0.5 LSB
     - 0.64 LSB
     - ss_cold, seed 1
     - transistors, extracted array, calibration rule
   * - largest carry step after trim, the same
     - ≤ 1.5 LSB
     - 1.39 LSB (1.48 in the CI run of 1d09a44 from one pick in 30000, README)
     - tt, seed 2
     - transistors, extracted array, calibration rule
   * - largest top-plate difference at the start of a decision that went against its sign, no
       mismatch
     - ≤ 0.25 LSB
     - 0 LSB
     - every corner, and slow, -40 C, 1.98 V
     - transistors, extracted array
   * - mean carry step at trim code 0 and code 7
     - < 1 and > 1 LSB
     - 0.35 and 1.62 LSB
     - ff_hot seed 1 and ss_hot seed 2
     - transistors, extracted array
   * - top-plate droop over one conversion at full scale
     - ≤ 0.25 LSB
     - 0.0006 LSB
     - ff_hot
     - transistors, extracted array
   * - SNDR, -0.5 dBFS near-Nyquist sine (249.9 kHz), 4096 samples
     - ≥ 56 dB
     - 58.97 dB (59.91 dB at tt)
     - ff_hot
     - model
   * - SNDR, each fixed seed with its own comparator offset curve and capacitors
     - ≥ 56 dB
     - 58.71 dB
     - ff_hot, seed 2
     - model
   * - SNDR, stretch goal
     - ≥ 59 dB
     - 58.97 dB, missed at ff_hot only
     - ff_hot
     - model
   * - ENOB at that SNDR, printed
     -
     - 9.50 bits (9.66 at tt)
     - ff_hot
     - model
   * - SNDR with trim code 0, printed
     -
     - 54.90 dB
     - ss_hot
     - model
   * - lowest SNDR over 100 unit-capacitor mismatch draws, each calibrated, printed
     -
     - 57.98 dB (59.32 dB at tt)
     - ff_hot
     - model
   * - full-code DNL after trim, each fixed seed with its own comparator and capacitors
     - ±0.5 LSB
     - 0.33 LSB, no missing code
     - tt, seed 1
     - model
   * - full-code INL and DNL after trim, printed
     -
     - 0.45 and 0.25 LSB
     - ss_hot and ss_cold
     - model
   * - largest DNL over 100 capacitor and comparator-offset draws, each calibrated, printed
     -
     - 0.61 LSB
     - ff_hot
     - model
   * - full-code INL and DNL at trim code 0, printed
     -
     - 1.75 and 0.94 LSB
     - ss_hot and ss_cold
     - model
   * - trim code against the ideal code, 100 calibrations under noise, printed
     -
     - within 1.12 codes (0.26 to 0.63 on average)
     - ff_hot
     - model
   * - the same over 100 mismatch draws, one calibration each, printed
     -
     - within 1.21 codes
     - ff_hot
     - model
   * - inputs of ±1.4 V, beyond full scale
     - 1023 and 0
     - 1023 and 0
     - tt
     - transistors, extracted array
   * - a conversion cut short by CLK, and the next one
     - DONE both
     - DONE both
     - tt
     - transistors, extracted array

The INL of eight DC inputs carries up to half an LSB of quantisation on each code, so it moves
by about that much between runs whatever the array does. The model's agreement takes the
run's own capacitors, read from ngspice, and the comparator offset that the same run measured
at two common modes: from the calibration's decisions near 0.69 V and from the untrimmed pass's
decisions below 0.3 V. The trimmed codes that the rows compare are used for neither.

Blocks
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Figure
     - Limit
     - Result
     - Worst at
     - Source
   * - comparator noise, estimated from .noise
     - ≤ 0.3 LSB (stretch)
     - 0.254 LSB
     - ff_hot
     - schematic
   * - comparator noise at 125 C, plan budget
     - ≤ 0.19 LSB
     - 0.254 LSB, missed, out of reach (four recorded attempts)
     - ff_hot
     - schematic
   * - comparator offset change from CM 0.75 to 0.15 V, eight fixed seeds
     - ≤ 0.3 LSB
     - 0.104 LSB
     - ff_hot, seed 6
     - schematic
   * - comparator decision, 0.5 LSB, CM 0.1 to 0.8 V
     - ≤ 15 ns
     - 13.42 ns
     - ss_cold
     - schematic
   * - the same, eight fixed seeds, each about its own trip point
     - ≤ 15 ns
     - 13.84 ns
     - ss_cold, seed 4
     - schematic
   * - OUTP or OUTN ahead of VALID
     - ≥ 1 ns
     - 1.40 ns
     - fast, -40 C, 1.98 V
     - schematic
   * - comparator kickback residue after nine decisions
     - ≤ 0.1 LSB
     - 0.0001 LSB
     - ss_hot
     - schematic
   * - comparator energy a decision
     - ≤ 0.6 pJ at tt
     - 0.585 pJ (0.41 to 0.91 pJ over the corners, printed)
     - tt
     - schematic
   * - comparator input capacitance in reset
     - ≤ 8 fF
     - 7.64 fF
     - ss_cold
     - schematic
   * - plate driver: a 16-unit plate settled to 0.1 LSB
     - ≤ 15 ns
     - 3.77 ns
     - ss_cold
     - schematic
   * - plate driver: either hold resistance at 1.98 V against 1.62 V
     - ≤ 1.1
     - 1.000 (hold 218 to 454 ohm)
     - every corner
     - schematic
   * - flip step against the run's own capacitors
     - ≤ 0.05 LSB
     - 0.007 LSB
     - ff_hot
     - transistors, extracted array
   * - sampling switch off-current
     - ≤ 0.2 nA
     - 0.0077 nA
     - ff_hot
     - schematic
   * - sampling switch settling to 0.1 LSB
     - ≤ 400 ns
     - 31.4 ns
     - ss_hot
     - schematic
   * - sampling switch power, both
     - ≤ 4 µW
     - 0.36 µW
     - tt
     - schematic
   * - largest device voltage in the switch at 1.62 and 1.8 V
     - ≤ 1.95 V
     - 1.83 V
     - tt
     - schematic
   * - largest device voltage in the switch at 1.98 V, crossings included
     - ≤ 2.03 V
     - 2.013 V
     - fast, -40 C, 1.98 V
     - schematic
   * - largest junction forward bias in the switch
     - ≤ 0 V
     - 0.113 V, missed (four recorded attempts)
     - ff_hot
     - schematic
   * - bit-cycle delay
     - 25 to 100 ns
     - 30.3 to 81.5 ns (33.5 ns at fast, -40 C, 1.98 V)
     - ff_hot and ss_cold
     - schematic
   * - delay cell reset, restart ratio and static power
     - ≤ 3 ns, ≥ 0.95, ≤ 3 µW
     - 1.61 ns, 0.998, 0.0006 µW
     - ss_cold, ss_cold, tt
     - schematic
   * - top-to-sub coupling beside the bridge
     - ≤ 0.2 fF
     - 0.115 fF
     - ss_cold
     - extracted array alone (``signoff/cdac.toml``)
   * - ideal trim code of the drawn array
     - 2 to 5
     - 3.20 to 4.10
     - ff_hot and ss_cold
     - extracted array alone (``signoff/cdac.toml``)

Controller
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 14 16 14 16

   * - Figure
     - Limit
     - Result
     - Corner
     - Source
   * - self-checking bench against the Python calibration rule, failures
     - 0
     - 0
     -
     - RTL, Verilator
   * - outputs unknown after reset in any state
     - 0
     - 0
     -
     - RTL, Icarus
   * - violations after routing
     - 0
     - 0
     -
     - flow, sky130_fd_sc_hd
   * - worst setup slack over ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, 5 %
       derate
     - ≥ 0 ns
     - 0.08 ns
     - ss_n40C_1v60
     - flow
   * - worst hold slack over the same four, 5 % derate
     - ≥ 0 ns
     - 0.17 ns
     - ff_n40C_1v95
     - flow
   * - calibration rule in the controller bench, offsets to ±10.5 LSB, worst trim error
     - 
     - 0.125 LSB
     -
     - RTL, Verilator
   * - power as the flow reports it, printed
     -
     - 284 µW
     - fast Liberty (ff, -40 C, 1.95 V)
     - flow

The flow's power assumes that VALID and DLY_OUT switch every 20 ns all the time; in a
conversion they switch about ten times in 2 µs, so the controller draws several times less.
Its layout is 123.9 × 123.9 µm with 660 cells besides the taps.

The planted faults are each caught by the row they aim at: a comparator latch device with its gate
on its own drain (``cmp_energy``, on the kickback bench), one of the comparator's latch input
devices left at its earlier 2/0.3 um regular-threshold size while its twin is the new one
(``cmp_offset_shift``, on the offset bench), an input device of the comparator with its body on
its source (``cmp_offset_shift`` too: 17.2 to 17.7 LSB over the eight seeds at tt in a trial run
of the offset bench; it was aimed at ``sndr`` before, where the model read an offset of about 100
mV along the common mode, but the model bench's four runs took longer than CI could spare), the
bridge drawn at unit size (LVS of the drawn array) and the controller's trim register left out of
reset (``ctrl_reset``).

Plots
-----

.. image:: model_spectrum.png

The model's output spectrum at tt, from the model bench's run in the same CI run
(``doc/plot_model.py``).

.. image:: model_linearity.png

The model's full-code INL and DNL at tt, with trim code 0 and after calibration
(``doc/plot_model.py``). Untrimmed, every 64th code is short by the carry error; trimmed, the
error is within the trim's resolution.

.. image:: trim_curve.png

The mean carry step against the trim code on the extracted array, from the carry bench at every
corner and seed (``doc/plot_trim.py``). The range straddles one LSB everywhere, and a code moves
the step by 0.20 to 0.22 LSB, not the quarter LSB that a quarter unit on the sub plate would give
behind a bridge of one unit: the drawn bridge is 1.07 units, so it passes less of each trim
unit to the top plate, and the trim nodes that are switched off still carry their residual
wiring, which the plate sees whatever the code.

.. image:: cdac_layout.png

The drawn core (``doc/plot_layout.py``): each branch's main array in one row of 15 units, its
sub array of 31 units and its trim column, each bit common-centroid within its array and each
array inside a ring of dummy units, with the trim and reset switches between the branches, which
are mirror images (254.9 × 68.2 µm).
