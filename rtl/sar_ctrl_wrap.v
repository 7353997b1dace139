module sar_ctrl_wrap (
    input  logic [8:0]  digital_in,
    output logic [27:0] core_out,
    output logic [14:0] pin_out
);

    // the d_cosim shim builds its bit masks from int, so no port may be wider than 32 bits
    sar_ctrl controller (
        .clk      (digital_in[8]),
        .rst_n    (digital_in[7]),
        .valid    (digital_in[6]),
        .outp     (digital_in[5]),
        .dly_out  (digital_in[4]),
        .trim_ovr (digital_in[3]),
        .trim_in  (digital_in[2:0]),
        .track    (core_out[27]),
        .track_b  (core_out[26]),
        .cmp_rst  (core_out[25]),
        .dly_in   (core_out[24]),
        .dp       (core_out[23:15]),
        .dn       (core_out[14:6]),
        .trim     (core_out[5:3]),
        .pre_b    (core_out[2:0]),
        .dout     (pin_out[14:5]),
        .done     (pin_out[4]),
        .cal_done (pin_out[3]),
        .trim_out (pin_out[2:0])
    );

endmodule
