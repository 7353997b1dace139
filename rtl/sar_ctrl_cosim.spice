.subckt sar_ctrl_cosim CLK RST_N VALID OUTP DLY_OUT TRIM_OVR TRIM_IN2 TRIM_IN1 TRIM_IN0 TRACK
+ TRACK_B CMP_RST DLY_IN DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE CAL_DONE TRIM_OUT2
+ TRIM_OUT1 TRIM_OUT0 VDD VSS input_delay=0.5n core_delay=1n output_ramp=1n

* input bridges, threshold at vdd/2
ainputs [ %vd(CLK VSS) %vd(RST_N VSS) %vd(VALID VSS) %vd(OUTP VSS) %vd(DLY_OUT VSS)
+ %vd(TRIM_OVR VSS) %vd(TRIM_IN2 VSS) %vd(TRIM_IN1 VSS) %vd(TRIM_IN0 VSS) ]
+ [ clk_logic rst_n_logic valid_logic outp_logic dly_out_logic trim_ovr_logic trim_in2_logic
+ trim_in1_logic trim_in0_logic ] input_bridge
.model input_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={input_delay} fall_delay={input_delay})

* verilator orders the wrapper's outputs pin_out then core_out, each most significant bit first
acontroller [ clk_logic rst_n_logic valid_logic outp_logic dly_out_logic trim_ovr_logic
+ trim_in2_logic trim_in1_logic trim_in0_logic ]
+ [ d9_logic d8_logic d7_logic d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic
+ done_logic cal_done_logic trim_out2_logic trim_out1_logic trim_out0_logic track_logic
+ track_b_logic cmp_rst_logic dly_in_logic dp8_logic dp7_logic dp6_logic dp5_logic dp4_logic
+ dp3_logic dp2_logic dp1_logic dp0_logic dn8_logic dn7_logic dn6_logic dn5_logic dn4_logic
+ dn3_logic dn2_logic dn1_logic dn0_logic trim2_logic trim1_logic trim0_logic pre_b2_logic
+ pre_b1_logic pre_b0_logic ] controller
.model controller d_cosim(simulation="$ROOT/build/rtl/sar_ctrl_wrap.so" delay={core_delay})

* output bridges, 0 to vdd; valid to a plate takes 0.5 + 1 + 1 ns to full swing
aoutputs [ track_logic track_b_logic cmp_rst_logic dly_in_logic dp8_logic dp7_logic dp6_logic
+ dp5_logic dp4_logic dp3_logic dp2_logic dp1_logic dp0_logic dn8_logic dn7_logic dn6_logic
+ dn5_logic dn4_logic dn3_logic dn2_logic dn1_logic dn0_logic trim2_logic trim1_logic
+ trim0_logic pre_b2_logic pre_b1_logic pre_b0_logic d9_logic d8_logic d7_logic d6_logic
+ d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic done_logic cal_done_logic
+ trim_out2_logic trim_out1_logic trim_out0_logic ]
+ [ %vd(TRACK VSS) %vd(TRACK_B VSS) %vd(CMP_RST VSS) %vd(DLY_IN VSS) %vd(DP8 VSS) %vd(DP7 VSS)
+ %vd(DP6 VSS) %vd(DP5 VSS) %vd(DP4 VSS) %vd(DP3 VSS) %vd(DP2 VSS) %vd(DP1 VSS) %vd(DP0 VSS)
+ %vd(DN8 VSS) %vd(DN7 VSS) %vd(DN6 VSS) %vd(DN5 VSS) %vd(DN4 VSS) %vd(DN3 VSS) %vd(DN2 VSS)
+ %vd(DN1 VSS) %vd(DN0 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS) %vd(TRIM0 VSS) %vd(PRE_B2 VSS)
+ %vd(PRE_B1 VSS) %vd(PRE_B0 VSS) %vd(D9 VSS) %vd(D8 VSS) %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS)
+ %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS) %vd(DONE VSS) %vd(CAL_DONE VSS)
+ %vd(TRIM_OUT2 VSS) %vd(TRIM_OUT1 VSS) %vd(TRIM_OUT0 VSS) ] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={output_ramp} t_fall={output_ramp})
.ends
