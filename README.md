# raja-bridge

raja-bridge is a 10-bit, 500 kS/s fully differential asynchronous SAR ADC in SKY130 for
automotive sensor interfaces, specified from 1.62 to 1.98 V and from -40 to 125 C. Each branch
samples on the top plate of a binary array split by a bridge capacitor (main 8, 4, 2, 1 units,
sub 16 to 1 units) and switches monotonically, so a conversion is a sign decision plus nine
switched bits. Parasitic capacitance on the sub plate lowers the weight of every 32-code group.
A 3-bit bank of quarter-unit capacitors on that plate restores it, and after reset the
controller finds the trim code itself by weighing the main array's smallest capacitor against
the sub array with its inputs shorted. The circuits are SPICE on nfet_01v8, nfet_01v8_lvt (the
comparator's latch inputs), pfet_01v8, res_high_po and cap_mim_m3_1. Both bridge arrays, with
their trim banks and trim switches, are drawn common-centroid with dummy rings by a gdstk script, and the converter is simulated with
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

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 1ee5969 with
an empty HOME, which took 25 min 44 s on 8 cores with nothing else running: `signoff run` on `signoff/cdac.toml` gave SIGNOFF PASS, and on
`signoff/raja_bridge.toml` SIGNOFF OPEN with only the two rows of
`signoff/pending` failed. A second such run, of commit 667d397 (the split decks without
their unused sources), gave the same table of rows in 25 min 41 s. The datasheet in `doc/` gives every figure of that run with its corner
and source, the functions, the pins and the plots. The bridge arrays are the
drawn and extracted layout (Magic, capacitance only) in every bench that contains them; the
other blocks are schematics with junction areas and estimated wire loads. Corners are tt (1.8 V,
27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C), each with two
fixed mismatch seeds where the row asks for them (eight for the comparator's offset), and the
worst is given.

| figure | limit | result | worst at | source | status |
|---|---|---|---|---|---|
| INL after trim, eight DC inputs, no mismatch | ±1 LSB | 0.43 LSB | tt | transistors | met |
| INL after trim, every corner with the seeds | ±2 LSB | 0.49 LSB | ss_cold seed 2 | transistors | met |
| codes across the 512 carry after trim, 27 inputs 0.25 LSB apart, every corner with the seeds | none missing, none wider than 1.5 LSB | none missing, widest 1.26 LSB | ff_hot seed 2 | transistors | met |
| calibration time after reset release | ≤ 16 periods | 10, or 16 when the second search pair runs | every corner | transistors | met |
| trim code with the inputs held 9 LSB apart either way, against shorted inputs | within 1 code | 3, 3 and 3: no shift | tt | transistors | met |
| power at 500 kS/s with reference charge, without the controller, on the simulator's own time points | ≤ 30 µW | 7.11 µW | tt | transistors | met |
| smallest and largest carry step after trim, 1000 calibrations under the comparator's noise at each of 30 offsets | 0.5 to 1.5 LSB | 0.64 to 1.39 LSB | ss_cold seed 1, tt seed 2 | transistors, extracted array, calibration rule | met |
| top-plate droop over one conversion | ≤ 0.25 LSB | 0.0006 LSB | ff_hot | transistors | met |
| SNDR, -0.5 dBFS sine at 249.9 kHz | ≥ 56 dB (59 stretch) | 58.97 dB (59.91 at tt) | ff_hot | model | met (stretch missed at ff_hot) |
| SNDR with each seed's own comparator offset curve and capacitors | ≥ 56 dB | 58.71 dB | ff_hot seed 2 | model | met |
| full-code DNL after trim with each seed's comparator and capacitors | ±0.5 LSB | 0.33 LSB, no missing code | tt seed 1 | model | met |
| model codes against transistor codes | ±1 LSB | 0 LSB without mismatch and at slow, -40 C, 1.98 V, 1 LSB with the seeds | six of the eight seeds | model and transistors | met |
| largest top-plate difference at the start of a decision that went against its sign | ≤ 0.25 LSB | 0 LSB | every corner, and slow, -40 C, 1.98 V | transistors | met |
| comparator offset change from CM 0.75 to 0.15 V, eight seeds | ≤ 0.3 LSB | 0.104 LSB | ff_hot seed 6 | schematic | met |
| comparator decision at 0.5 LSB, CM 0.1 to 0.8 V, eight seeds | ≤ 15 ns | 13.84 ns | ss_cold | schematic | met |
| comparator noise from .noise | ≤ 0.3 LSB (stretch) | 0.254 LSB | ff_hot | schematic | met |
| comparator noise at 125 C (plan budget) | ≤ 0.19 LSB | 0.254 LSB | ff_hot | schematic | missed, out of reach |
| sampling switch junction forward bias (plan budget) | ≤ 0 V | 0.11 V | ff_hot | schematic | missed, out of reach |
| plate driver hold resistance at 1.98 V against 1.62 V | ≤ 1.1 | 1.000 | every corner | schematic | met |
| controller: bench failures, unknown outputs after reset, routing violations | 0 | 0, 0, 0 | | RTL, flow | met |
| controller: setup and hold slack over ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95, 5 % derate | ≥ 0 ns | 0.08 and 0.17 ns | ss_n40C_1v60, ff_n40C_1v95 | flow | met |
| planted faults (comparator latch gate, comparator input body, comparator latch input left at its old size, bridge drawn at unit size, trim register out of reset) | caught | caught | | | met |

![the model's output spectrum at tt](doc/model_spectrum.png)

![mean carry step against trim code](doc/trim_curve.png)

The mean carry step against the trim code on the extracted array, at every corner and seed of
the same run. The range straddles one LSB everywhere, a code moves the step by 0.20 to 0.22 LSB,
and the calibration picks codes 2 to 5 over its 30000 noisy calibrations a corner and seed.

![the drawn bridge arrays](doc/cdac_layout.png)

The two missed rows are budgets of the plan, not rows of the specification; each has four
recorded design attempts (design notes) and is marked out of reach. They stay printed as unmet in
`signoff/pending` with their best figures, which the test command prints.

Outside CI, the crossings of the operating range (the Crossings page in `doc/`) show two misses
that no CI row covers: at fast, 125 C, 1.98 V with high passives one seed's calibrations under
noise pick a code that gives a 0.41 LSB carry step a few times in 30000, and at slow, -40 C,
1.98 V one seed's widest code on the 512-carry ramp reads 1.502 LSB against 1.5 (six hits of a
0.25 LSB ramp). At fast, -40 C, 1.62 V, which is not one of the crossings, the comparator's input
capacitance reads 8.26 fF against its 8 fF budget.

The CI run of 1ee5969 took 25 min 44 s against its 30-minute aim: about 2 minutes of set-up and
tests, 24 min 20 s of rows and 43 s of planted faults. The eight converter runs with mismatch (136
us each, 9.5 to 11.5 minutes a run) and the five without (about 5 minutes) are two thirds of the
rows' work. The comparator's decks each hold only the instance they need, so the faults on the
comparator rerun decks of seconds. On other days the same decks ran about twice as slow on this
machine: clean-clone CI runs took 58 min 29 s and 82 min 14 s (8352815), 65 min 26 s (da49032)
and 67 min 47 s (6623b3e), and a second clean-clone run of 6623b3e took 27 min 17 s, its seeded
converter runs 11.6 to 13.4 minutes each. The host's speed decides whether the 30-minute aim is
met, so it stands in `signoff/pending` as missed. The design notes, section Converter bench, give
the time-out that a slow day caused and its fix.

The largest carry step read 1.48 LSB in the CI run of 1d09a44 and reads 1.39 LSB now, with no
change to the array or the rule: that figure came from one calibration in 30000 at ff_hot, second
seed, that picked code 5. The comparator deck's split changed the mismatch draw of its noise
instance, and the calibration noise at that corner and seed from 0.2602 to 0.2596 LSB, and with it
that one pick (the carry bench at ff_hot run with the old deck gives 1.48 again). The rule's exact
count of calibrations expected on a failing code, which the carry bench prints beside it, is
0.0012 of 30000 there either way.

## Set-up and use

The project needs `signoff`, the sign-off command of this machine, besides ngspice 45 with
d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its stock flow under `$FLOW_HOME`,
Python 3 and the SKY130 PDK under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

| command | what it does |
|---|---|
| `make convert` | installs the Python packages, builds the controller for d_cosim and runs the conversion deck at typical: untrimmed pass, reset, calibration, trimmed pass |
| `make test` | builds the array's GDS and a fresh copy of its netlist, runs the pytest tests of the measurement code, then `signoff run` on every configuration in `signoff/` (the drawn array alone, then the converter), prints `signoff/pending` and fails on SIGNOFF FAIL |

`make bench-NAME CORNER=ss_cold` runs one bench at one corner (`adc`, `cal_offset`, `edge`,
`carry`, `bootstrap_switch`, `droop`, `comparator`, `cmp_offset`, `cmp_kickback`,
`plate_driver`, `delay_cell`, `model`, `ctrl_sim`, `ctrl_reset`, `ctrl_flow`). The `cal_offset` bench calibrates three times on
transistors at tt, with shorted inputs and with the inputs held 9 LSB apart either way, which the
comparator sees as offset. The `edge` bench shows
the over-range and cut-conversion behaviour in one short run: inputs of +1.4 V and -1.4 V clip
to 1023 and 0, a conversion cut short by the CLK rise still raises DONE, and the conversion after
it is correct, with the controller's bridges at 10 ps. `make layout` draws the array into
`build/gds/cdac.gds` (the other targets do it first), `make crossings` runs the benches at the crossings of the operating range (outside CI), and
`make gmid` and `make cdac` regenerate the gm/ID tables and the array netlist.

## Operation

The converter tracks while CLK is high and converts after CLK falls. CLK is high for 500 ns and
low for 1.5 µs in every run of the results, apart from the one conversion that the `edge` bench
cuts short on purpose. With a shorter low time, such as a 50 % duty cycle, conversions at slow,
-40 C, 1.62 V fail on some mismatch draws, because CLK rises before the tenth decision. DONE
rises when the code is ready and falls when CLK rises again. DOUT holds the code until the next
conversion ends. A conversion that CLK cuts short still raises DONE, with its undecided bits set
to the middle of the range that is left. Inputs beyond full scale give 0 or 1023.

RST_N may be pulled low at any time. Hold it low for at least two CLK periods after power-up,
because the sampling switches' boost capacitors charge during the first tracking phases. After
RST_N rises, both inputs must be held at the common mode (0.75 V) until CAL_DONE rises, which
takes 10 CLK periods, or 16 when the second search pair runs (both seen in the run of the
results). With TRIM_OVR high the controller skips the search and uses TRIM_IN.

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.2 V reference |
| INP, INN | input | differential input, full scale ±1.2 V differential |
| CLK | input | sample clock, 500 kHz, high for 500 ns (tracking) and low for 1.5 µs (converting) |
| RST_N | input | reset, low active; calibration follows its release |
| TRIM_OVR, TRIM_IN[2:0] | input | load TRIM_IN instead of searching |
| DOUT[9:0], DONE | output | code and its strobe |
| CAL_DONE, TRIM_OUT[2:0] | output | calibration finished, and the trim code in use |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, the top level, and the generator of the array netlist |
| `layout/` | the gdstk script that draws the array |
| `rtl/` | the controller, its d_cosim wrapper, its Verilator testbench and its Icarus reset test |
| `gmid/` | gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff, with their generator |
| `benches/` | ngspice decks and their post scripts, one bench a row group |
| `model/` | the converter model (charge on both branches, comparator, noise, calibration rule, switching energy) and the measurement code |
| `flow/` | the controller's OpenROAD flow settings, constraints and report reader |
| `tests/` | pytest tests of the measurement code, their inputs, and the planted faults |
| `signoff/` | the configurations (converter, drawn array), the specification's limits and the pending list |
| `sweeps/` | the crossings configuration and its script |
| `doc/` | datasheet, design review table, design notes, crossings, and plots with their generators |
