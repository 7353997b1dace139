# raja-bridge

raja-bridge is a 10-bit, 500 kS/s fully differential asynchronous SAR ADC in SKY130 for
automotive sensor interfaces, specified from 1.62 to 1.98 V and from -40 to 125 C. Each branch
samples on the top plate of a binary array split by a bridge capacitor (main 8, 4, 2, 1 units,
sub 16 to 1 units) and switches monotonically, so a conversion is a sign decision plus nine
switched bits. Parasitic capacitance on the sub plate lowers the weight of every 32-code group.
A 3-bit bank of quarter-unit capacitors on that plate restores it, and after reset the
controller finds the trim code itself by weighing the main array's smallest capacitor against
the sub array with its inputs shorted. The circuits are SPICE on nfet_01v8, pfet_01v8 and
cap_mim_m3_1. The controller is SystemVerilog and runs inside ngspice through d_cosim and
Verilator.

```
 INP --[bootstrap_switch]-- TOPP --+-- main 8,4,2,1 --[plate_driver x4]-- BP[8:5]
                                   +-- bridge -- SUBP --+-- sub 16..1 --[plate_driver x5]-- BP[4:0]
                                   |                    +-- trim 1,2,4 quarter units (TRIM[2:0])
                                   |                    +-- reset to VREF while tracking
                                   +-------------+
                                           [comparator]-- OUTP, OUTN, VALID --+
                                   +-------------+                            |
 INN --[bootstrap_switch]-- TOPN --+-- mirror of the P branch, BN[8:0]     [sar_ctrl]
                                                                              |
 CLK, RST_N, TRIM_OVR, TRIM_IN[2:0] ------------------------------------------+
                                     [delay_cell] <-- DLY_IN -- DLY_OUT ------+
 DOUT[9:0], DONE, CAL_DONE, TRIM_OUT[2:0] <-----------------------------------+
```

## Results

Every figure below comes from the schematic (transistors, estimated wire loads, no drawn
layout) in one run of `signoff run signoff/raja_bridge.toml`. Corners are those of the
specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot
(1.98 V, 125 C). Where a row runs at several corners, the worst is given. The rows down to the
comparator noise estimate are the specification's, the gain is printed by the conversion deck,
and the rest are budgets that the project sets its blocks.

| figure | limit | result | worst at | status |
|---|---|---|---|---|
| INL after trim, eight DC inputs, no mismatch | ±1 LSB | 0.67 LSB | tt | met |
| INL after trim, every corner, fixed mismatch seeds | ±2 LSB | 0.87 LSB | ff_hot, seed 2 | met |
| INL with trim code 0 (override) | printed | 0.43 LSB | tt | |
| offset, untrimmed | printed | 0 LSB | tt | |
| gain (codes against the ideal ±1.2 V full scale) | printed | 1.021 (1.018 to 1.026 over corners) | tt | |
| calibration time after reset release | ≤ 16 periods | 8 periods (14 where the second search pair runs) | tt (every corner and seed) | met |
| power at 500 kS/s with reference charge, without the controller | ≤ 30 µW | 3.95 µW | tt | met |
| smallest carry step after trim | ≥ 0.5 LSB | 0.65 LSB | ff_hot, seed 1 | met (schematic, not yet the extracted array) |
| largest carry step after trim | ≤ 1.5 LSB | 1.20 LSB | ss_hot, seed 2 | met (schematic, not yet the extracted array) |
| mean carry step at trim code 0 / code 7 | < 1 / > 1 LSB | 0.13 / 1.62 LSB | ss_cold / ff_hot | met |
| top-plate droop over one conversion | ≤ 0.25 LSB | 0.0017 LSB | ff_hot | met |
| comparator noise, estimated from .noise | ≤ 0.3 LSB (stretch) | 0.22 LSB | ff_hot | met |
| comparator noise at 125 C (plan budget) | ≤ 0.19 LSB | 0.22 LSB | ff_hot | missed |
| comparator decision, 0.5 LSB, CM 0.1 to 0.8 V | ≤ 15 ns | 11.1 ns | ss_cold | met |
| comparator kickback residue after nine decisions | ≤ 0.1 LSB | 0.00016 LSB | tt | met |
| comparator energy a decision | ≤ 0.6 pJ | 0.40 pJ | tt | met |
| sampling switch off-current | ≤ 0.2 nA | 0.0077 nA | ff_hot | met |
| sampling switch settling to 0.1 LSB | ≤ 400 ns | 30 ns | ss_hot | met |
| sampling switch device voltage (drain-source / gate-drain) | ≤ 1.95 V | 2.03 / 2.03 V | ff_hot | missed |
| sampling switch junction forward bias | ≤ 0 V | 0.16 V | ss_cold | missed |
| bit-cycle delay | 25 to 100 ns | 34.6 to 72.6 ns | ff_hot / ss_hot | met |
| over-range inputs ±1.4 V | 1023 and 0 | 1023 and 0 | tt | met |
| conversion cut short by CLK, and the next one | DONE both | DONE both | tt | met |
| controller testbench failures | 0 | 0 | RTL | met |

![mean carry step against trim code](doc/trim_curve.png)

The mean carry step against the trim code, from the carry bench at every corner and seed of the
same run (drawn by `doc/plot_trim.py` from the run's logs). The range straddles one LSB
everywhere, and the calibration picks code 3 or 4.

Rows that are not met yet, and parts of the specification that are not built yet (the drawn
array, the Python model and its bench, the controller's reset test and OpenROAD flow, the
planted faults and the datasheet), are listed with their figures and reasons in
`signoff/pending`, which the test command prints.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, besides ngspice 45 with
d_cosim, Verilator, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | installs the Python packages, builds the controller for d_cosim and runs the conversion deck at typical: untrimmed pass, reset, calibration, trimmed pass |
| `make test` | runs the pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and fails on SIGNOFF FAIL |

`make bench-NAME CORNER=ss_cold` runs one bench at one corner (`adc`, `edge`, `carry`,
`bootstrap_switch`, `droop`, `comparator`, `delay_cell`, `ctrl_sim`). The `edge` bench shows
the over-range and cut-conversion behaviour in one short run: inputs of +1.4 V and -1.4 V clip
to 1023 and 0, a conversion cut short by the CLK rise still raises DONE, and the conversion after
it is correct, with the controller's bridges at 10 ps. `make gmid` and `make cdac` regenerate
the gm/ID tables and the array netlist.

## Operation

The converter tracks while CLK is high and converts after CLK falls. DONE rises when the code
is ready and falls when CLK rises again. DOUT holds the code until the next conversion ends. A
conversion that CLK cuts short still raises DONE, with its undecided bits set to the middle of
the range that is left. Inputs beyond full scale give 0 or 1023.

RST_N may be pulled low at any time. Hold it low for at least two CLK periods after power-up,
because the sampling switches' boost capacitors charge during the first tracking phases. After
RST_N rises, both inputs must be held at the common mode (0.75 V) until CAL_DONE rises, which
takes 8 CLK periods, or 14 when the second search pair runs (both seen in the run below). With TRIM_OVR high the controller skips
the search and uses TRIM_IN.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference |
| INP, INN | input | differential input, full scale ±1.2 V differential |
| CLK | input | sample clock, 500 kHz, high while tracking |
| RST_N | input | reset, low active; calibration follows its release |
| TRIM_OVR, TRIM_IN[2:0] | input | load TRIM_IN instead of searching |
| DOUT[9:0], DONE | output | code and its strobe |
| CAL_DONE, TRIM_OUT[2:0] | output | calibration finished, and the trim code in use |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, the top level, and the generator of the array netlist |
| `rtl/` | the controller, its d_cosim wrapper and its Verilator testbench |
| `gmid/` | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff, with their generator |
| `benches/` | ngspice decks and their post scripts, one bench a row group |
| `model/` | the measurement code and the calibration rule in Python |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the configuration, the specification's limits and the pending list |
| `doc/` | design review table, design notes and plots |
