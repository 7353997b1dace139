current_design sar_ctrl

# sample clock, 500 kS/s: tracking while high, ten decisions in the 1.5 us low phase
create_clock -name clk -period 2000 -waveform {0 500} [get_ports clk]

# every bit cycle holds one delay of 25 ns at least, so no two valid or dly_out edges come
# closer; 20 ns times each path that must end within one decision, with margin
create_clock -name valid -period 20 [get_ports valid]
create_clock -name dly_out -period 20 [get_ports dly_out]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# valid and dly_out alternate by handshake (cmp_rst and dly_in), and both their domains
# are held in reset while clk is high, when the period state moves. The clk rise that cuts
# a running conversion reads the valid registers as clk clears them: that path is clk to
# clk and stays timed
set_clock_groups -asynchronous -group clk -group valid -group dly_out

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 0.75 [current_design]

# comparator and delay cell outputs are inverters about the size of inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {valid outp dly_out}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n trim_ovr trim_in[*]}]

# each output meets a few gates of 3 to 5 um width in all (a plate driver, both sampling
# switches) and its wire
set_load 0.01 [all_outputs]

set system_inputs [get_ports {rst_n trim_ovr trim_in[*]}]
set analog_outputs [get_ports {cmp_rst dly_in dp[*] dn[*] trim[*] pre_b[*] track track_b}]
set system_outputs [get_ports {dout[*] done cal_done trim_out[*]}]

# the system moves reset and the trim override in step with clk, within a fifth of its period
set_input_delay -max 400 -clock clk $system_inputs
set_input_delay -min 0 -clock clk $system_inputs

# the comparator holds valid back behind its outputs: a rising outp leads it by 1 ns at least
# at every corner (the comparator bench's valid_lead row). outp falls only as the comparator
# is reset, after this block has raised cmp_rst from the same valid edge (about 2 ns at the
# slow corner, 0.7 at the fast one), and stays low until the next decision
set_input_delay -max -rise [expr {20 - 1.0}] -clock valid [get_ports outp]
set_input_delay -max -fall 5 -clock valid [get_ports outp]
set_input_delay -min 0.5 -clock valid [get_ports outp]

# outputs to the system: within a fifth of the sample period, or half a decision
set_output_delay -max 400 -clock clk $system_outputs
set_output_delay -min 0 -clock clk $system_outputs
set_output_delay -max 10 -clock valid -add_delay $system_outputs
set_output_delay -min 0 -clock valid -add_delay $system_outputs

# outputs to the converter: every clock alike, so that each budget below holds whichever
# clock's output delay an edge meets
foreach clock {clk valid dly_out} {
    set_output_delay -max 0 -clock $clock -add_delay $analog_outputs
    set_output_delay -min 0 -clock $clock -add_delay $analog_outputs
}

# the bit cycle gives the controller 3 ns from a valid or dly_out edge to the comparator,
# the delay cell and the plates
set_max_delay 3 -from [get_clocks {valid dly_out}] -to $analog_outputs
# a calibration pattern flips one whole delay before the decision it feeds, as dly_in waits
# for dly_out to fall: the shortest delay (25 ns) less the plates' settling (20 ns) is 5 ns
set_max_delay 5 -from [get_clocks dly_out] -to [get_ports {dp[*] dn[*]}]
# an edge of clk starts or ends a phase of 500 ns or more; 10 ns of it is small
set_max_delay 10 -from [get_clocks clk] -to $analog_outputs
# reset forces the outputs idle and no edge of a conversion waits on it
set_false_path -from [get_ports rst_n] -to [all_outputs]
