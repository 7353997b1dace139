Design notes
============

Each failure met while building the first cut, with its cause and the fix.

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

Bridge array and carry bench
----------------------------

Switching every P plate down from a top plate at VCM drove it to -0.4 V, where the switch's
junctions clamped it and the sub weights came out near zero. The carry bench now starts both top
plates at VCM + 0.6 V, so they end near VCM - 0.6 V as in a full-scale conversion.

The first estimate of the sub-plate parasitic was low, and the ideal trim code came out at 3.9 at
tt instead of 3.5. It stays within 3.5 to 4.1 at every corner, inside the 2 to 5 that keeps both
searches off their ends, so the bridge was left at 4.07 um.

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
