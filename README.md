# raja-bridge

raja-bridge is a 10-bit, 500 kS/s fully differential asynchronous SAR ADC in SKY130 for
automotive sensor interfaces, specified from 1.62 to 1.98 V and from -40 to 125 C. Each branch
samples on the top plate of a binary array split by a bridge capacitor (main 8, 4, 2, 1 units,
sub 16 to 1 units) and switches monotonically, so a conversion is a sign decision plus nine
switched bits. Parasitic capacitance on the sub plate lowers the weight of every 32-code group.
A 3-bit bank of quarter-unit capacitors on that plate restores it, and after reset the
controller finds the trim code itself by weighing the main array's smallest capacitor against
the sub array with its inputs shorted. The circuits are SPICE on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. Both bridge arrays, with their trim banks and trim switches, are
drawn common-centroid with dummy rings by a gdstk script, and the converter is simulated with
that array extracted. The controller is SystemVerilog and runs inside ngspice through d_cosim and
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

Every figure below comes from one run of `bash .ci/run` on a clean clone (empty HOME), which ran
`signoff run signoff/cdac.toml` (SIGNOFF PASS) and `signoff run signoff/raja_bridge.toml`
(SIGNOFF OPEN, everything failed is listed as pending). The bridge arrays are the drawn and
extracted layout (Magic, capacitance only) in every bench that contains them (adc, edge, carry,
droop); the other blocks are schematics with junction areas and estimated wire loads. Corners are
those of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C)
and ff_hot (1.98 V, 125 C), each with its two fixed mismatch seeds where the row asks for them.
Where a row runs at several corners, the worst is given. The rows down to the comparator noise
are the specification's, and the rest are budgets that the project sets its blocks.

| figure | limit | result | worst at | status |
|---|---|---|---|---|
| INL after trim, eight DC inputs, no mismatch | ±1 LSB | 0.67 LSB | tt | met |
| INL after trim, every corner, fixed mismatch seeds | ±2 LSB | 0.75 LSB | tt, ss_hot seed 2 | met |
| INL with trim code 0 (override), printed | | 0 to 1.10 LSB | ss_hot seed 1 | |
| offset, untrimmed, printed | | 0 LSB without mismatch, -3.25 to +4.38 LSB with the seeds | ff_hot seed 1 | |
| gain (codes against the ideal ±1.2 V full scale), printed by the conversion deck | | 1.020 to 1.029 | ff_hot | |
| calibration time after reset release | ≤ 16 periods | 8 periods without mismatch, 8 or 14 with the seeds | every corner | met |
| power at 500 kS/s with reference charge, without the controller | ≤ 30 µW | 5.61 µW | tt | met |
| smallest carry step after trim, extracted array | ≥ 0.5 LSB | 0.69 LSB | tt, seed 2 | met |
| largest carry step after trim, extracted array | ≤ 1.5 LSB | 1.16 LSB | tt, seed 2 | met |
| mean carry step at trim code 0 / code 7, extracted array | < 1 / > 1 LSB | 0.37 / 1.61 LSB | ff_hot / ss_hot | met |
| top-plate droop over one conversion | ≤ 0.25 LSB | 0.0003 LSB | ff_hot | met |
| comparator noise, estimated from .noise | ≤ 0.3 LSB (stretch) | 0.22 LSB | ff_hot | met |
| comparator noise at 125 C (plan budget) | ≤ 0.19 LSB | 0.22 LSB | ff_hot | missed |
| top-to-sub coupling beside the bridge, cdac alone | ≤ 0.2 fF | 0.115 fF | ss_cold | met |
| ideal trim code, cdac alone | 2 to 5 | 3.20 to 4.10 | ff_hot / ss_cold | met |
| flip step against the run's own capacitors (calibration) | ≤ 0.05 LSB | 0.008 LSB | tt, seed 2 | met |
| comparator decision, 0.5 LSB, CM 0.1 to 0.8 V | ≤ 15 ns | 11.1 ns | ss_cold | met |
| comparator kickback residue after nine decisions | ≤ 0.1 LSB | 0.00016 LSB | tt | met |
| comparator energy a decision | ≤ 0.6 pJ at tt | 0.40 pJ (0.65 pJ at ff_hot, printed) | tt | met |
| sampling switch off-current | ≤ 0.2 nA | 0.0077 nA | ff_hot | met |
| sampling switch settling to 0.1 LSB | ≤ 400 ns | 31 ns | ss_hot | met |
| sampling switch device voltage at 1.62 and 1.8 V | ≤ 1.95 V | 1.83 V | tt | met |
| sampling switch device voltage at 1.98 V, crossings included | ≤ 2.03 V | 2.013 V | fast, -40 C | met |
| sampling switch junction forward bias | ≤ 0 V | 0.11 V | ff_hot | missed |
| bit-cycle delay, fast and -40 C at 1.98 V included | 25 to 100 ns | 30.3 to 81.5 ns | ff_hot / ss_cold | met |
| over-range inputs ±1.4 V | 1023 and 0 | 1023 and 0 | tt | met |
| conversion cut short by CLK, and the next one | DONE both | DONE both | tt | met |
| controller testbench failures | 0 | 0 | RTL | met |
| planted faults (a comparator latch miswired, the bridge drawn at unit size) | caught | caught | | met |

The INL of eight DC inputs carries up to half an LSB of quantisation on each code, so between
runs it moves by about that much whatever the array does (it reads 0 in some seeded runs).

![mean carry step against trim code](doc/trim_curve.png)

The mean carry step against the trim code on the extracted array, from the carry bench at every
corner and seed of the same run (drawn by `doc/plot_trim.py` from that run's logs). The range
straddles one LSB everywhere, a code moves the step by 0.20 to 0.22 LSB, and the calibration
picks codes 2 to 4.

![the drawn bridge arrays](doc/cdac_layout.png)

The drawn core: each branch's main array in one row of 15 units, its sub array of 31 units and
its trim column, each bit common-centroid within its array and each array inside a ring of
dummy units, with the trim and reset switches between the two branches, which are mirror images
(254.9 × 68.2 µm).

Before the corners counted as closed, each block's shortest bench, the carry bench and the whole
converter ran at the crossings of the operating range (slow at -40 C and 1.98 V, fast at 125 C
and 1.62 V, fast at -40 C and 1.98 V, and the passives against the transistors); the Crossings
page in `doc/` records every figure. Every row held there except the two missed above, as at
the named corners; the comparator's energy, a budget set at tt, read 0.65 pJ at fast, 125 C
with high passives.

Rows that are not met yet, and parts of the specification that are not built yet (the Python
model and its bench, the controller's reset test and OpenROAD flow, two planted faults and the
datasheet), are listed with their figures and reasons in `signoff/pending`, which the test
command prints.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, besides ngspice 45 with
d_cosim, Verilator, Python 3 and the SKY130 PDK under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | installs the Python packages, builds the controller for d_cosim and runs the conversion deck at typical: untrimmed pass, reset, calibration, trimmed pass |
| `make test` | builds the array's GDS and a fresh copy of its netlist, runs the pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/` (the drawn array alone, then the converter), prints `signoff/pending` and fails on SIGNOFF FAIL |

`make bench-NAME CORNER=ss_cold` runs one bench at one corner (`adc`, `edge`, `carry`,
`bootstrap_switch`, `droop`, `comparator`, `delay_cell`, `ctrl_sim`). The `edge` bench shows
the over-range and cut-conversion behaviour in one short run: inputs of +1.4 V and -1.4 V clip
to 1023 and 0, a conversion cut short by the CLK rise still raises DONE, and the conversion after
it is correct, with the controller's bridges at 10 ps. `make layout` draws the array into
`build/gds/cdac.gds` (the other targets do it first), `make crossings` runs the benches at the crossings of the operating range (outside CI), and
`make gmid` and `make cdac` regenerate the gm/ID tables and the array netlist.

## Operation

The converter tracks while CLK is high and converts after CLK falls. DONE rises when the code
is ready and falls when CLK rises again. DOUT holds the code until the next conversion ends. A
conversion that CLK cuts short still raises DONE, with its undecided bits set to the middle of
the range that is left. Inputs beyond full scale give 0 or 1023.

RST_N may be pulled low at any time. Hold it low for at least two CLK periods after power-up,
because the sampling switches' boost capacitors charge during the first tracking phases. After
RST_N rises, both inputs must be held at the common mode (0.75 V) until CAL_DONE rises, which
takes 8 CLK periods, or 14 when the second search pair runs (both seen in the run of the
results). With TRIM_OVR high the controller skips the search and uses TRIM_IN.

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
| `layout/` | the gdstk script that draws the array |
| `rtl/` | the controller, its d_cosim wrapper and its Verilator testbench |
| `gmid/` | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff, with their generator |
| `benches/` | ngspice decks and their post scripts, one bench a row group |
| `model/` | the measurement code and the calibration rule in Python |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `signoff/` | the configurations (converter, drawn array), the specification's limits and the pending list |
| `sweeps/` | the crossings configuration and its script |
| `doc/` | design review table, design notes, crossings, and plots with their generators |
