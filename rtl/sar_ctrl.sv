module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       valid,
    input  logic       outp,
    input  logic       dly_out,
    input  logic       trim_ovr,
    input  logic [2:0] trim_in,
    output logic       track,
    output logic       track_b,
    output logic       cmp_rst,
    output logic       dly_in,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic [2:0] trim,
    output logic [2:0] pre_b,
    output logic [9:0] dout,
    output logic       done,
    output logic       cal_done,
    output logic [2:0] trim_out
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] CONVERT = 3'd1;
    localparam logic [2:0] OFFSET  = 3'd2;
    localparam logic [2:0] TRIAL   = 3'd3;
    localparam logic [2:0] CONFIRM = 3'd4;

    // r is held to -10..10, so that k = 1 -+ r raises at most 11 sub units
    localparam logic signed [4:0] OFFSET_LIMIT = 5'sd10;
    // nine votes a trial; at confirmation six against a search's decision overturn it
    localparam logic [3:0] MAJORITY = 4'd5;
    localparam logic [3:0] OVERTURN = 4'd6;

    localparam logic SEARCH_A = 1'b0;
    localparam logic SEARCH_B = 1'b1;

    // period state, clocked by clk rise
    logic [2:0]  period;
    logic        side;
    logic [2:0]  test_bit;
    logic [2:0]  prefix;
    logic        second_pair;
    logic signed [4:0] offset_code;
    logic signed [4:0] first_code;
    logic [2:0]  found_a;
    logic [2:0]  found_b;
    logic [2:0]  first_a;
    logic [2:0]  first_b;
    logic [2:0]  trim_code;
    logic        calibrated;
    logic [9:0]  dout_cut;
    logic        cut_toggle;

    // bit cycle state, cleared while tracking
    logic        hold_n;
    logic [3:0]  count;
    logic [9:0]  decision;
    logic [8:0]  sar_p;
    logic [8:0]  sar_n;
    logic        decision_toggle;
    logic        request_toggle;
    logic        complete;
    logic        flipped;
    logic        delay_toggle;
    // a copy of the delay toggle feeds dly_in alone, so that the register drives one gate: the
    // path from a dly_out edge to dly_in fits the 3 ns budget at ss_n40C_1v60
    logic        delay_copy;

    // conversion result, kept across periods
    logic [9:0]  dout_complete;
    logic        complete_toggle;

    assign hold_n = rst_n & ~clk;

    // decisions per period and the plate each one switches
    logic [3:0]  last_count;
    logic        switching;
    logic [3:0]  plate_index;
    logic [8:0]  plate_select;
    logic        last_decision;

    always_comb begin
        case (period)
            CONVERT: last_count = 4'd9;
            OFFSET:  last_count = 4'd5;
            default: last_count = 4'd8;
        endcase
        switching   = (period == CONVERT && count <= 4'd8) || (period == OFFSET && count <= 4'd4);
        plate_index = (period == CONVERT ? 4'd8 : 4'd4) - count;
        plate_select = switching ? (9'd1 << plate_index) : 9'd0;
        last_decision = (count == last_count);
    end

    always_ff @(posedge valid or negedge hold_n) begin
        if (!hold_n) begin
            count           <= 4'd0;
            decision        <= 10'd0;
            sar_p           <= 9'd0;
            sar_n           <= 9'd0;
            decision_toggle <= 1'b0;
            request_toggle  <= 1'b0;
            complete        <= 1'b0;
        end else if (count <= last_count) begin
            count           <= count + 4'd1;
            decision        <= decision | ({outp, 9'd0} >> count);
            sar_p           <= sar_p | (plate_select & {9{outp}});
            sar_n           <= sar_n | (plate_select & {9{~outp}});
            decision_toggle <= ~decision_toggle;
            request_toggle  <= request_toggle ^ ~last_decision;
            complete        <= period == CONVERT && last_decision;
        end
    end

    always_ff @(posedge valid or negedge rst_n) begin
        if (!rst_n) begin
            dout_complete   <= 10'd0;
            complete_toggle <= 1'b0;
        end else if (period == CONVERT && count == 4'd9) begin
            dout_complete   <= {decision[9:1], outp};
            complete_toggle <= cut_toggle;
        end
    end

    // the first delay of a calibration period flips the pattern and starts no decision
    always_ff @(posedge dly_out or negedge hold_n) begin
        if (!hold_n) begin
            flipped      <= 1'b0;
            delay_toggle <= 1'b0;
            delay_copy   <= 1'b0;
        end else begin
            flipped      <= 1'b1;
            delay_toggle <= delay_toggle ^ (flipped | period == CONVERT);
            delay_copy   <= delay_copy ^ (flipped | period == CONVERT);
        end
    end

    // the bit cycle registers see no reset edge in simulation when rst_n falls while clk is high,
    // so their outputs are also gated by the period state, which rst_n resets directly
    logic active;

    assign active = hold_n && period != IDLE;

    // handshake with the comparator and the delay cell; each toggle flips once an event and the
    // events alternate, so no xor below sees two inputs move together
    logic deciding;
    logic pending;

    assign deciding = delay_toggle ^ decision_toggle;
    assign pending  = ~(delay_copy ^ request_toggle);
    assign cmp_rst  = ~(deciding & active);

    // dly_in waits for dly_out low, because the delay cell gives no new edge before its chain has reset
    assign dly_in = pending & active & ~dly_out;

    // calibration patterns, set while tracking and flipped by the first delay
    logic signed [5:0] offset_wide;
    logic signed [5:0] units;
    logic [4:0]  magnitude;
    logic        raise;
    logic [8:0]  own_before;
    logic [8:0]  own_after;
    logic [8:0]  other_after;
    logic [8:0]  own_plates;
    logic [8:0]  other_plates;
    logic [8:0]  pattern_p;
    logic [8:0]  pattern_n;

    assign offset_wide = {offset_code[4], offset_code};
    assign units       = side == SEARCH_A ? 6'sd1 - offset_wide : 6'sd1 + offset_wide;
    assign raise       = units > 6'sd0;
    assign magnitude   = 5'(raise ? units : -units);

    always_comb begin
        own_before   = {3'd0, 1'b0, raise ? magnitude : 5'd0};
        own_after    = {3'd0, 1'b1, raise ? 5'd0 : magnitude};
        other_after  = {3'd0, 1'b0, 5'b11111};
        own_plates   = flipped ? own_after : own_before;
        other_plates = flipped ? other_after : 9'd0;
        if (period != TRIAL && period != CONFIRM) begin
            pattern_p = 9'd0;
            pattern_n = 9'd0;
        end else if (side == SEARCH_A) begin
            pattern_p = own_plates;
            pattern_n = other_plates;
        end else begin
            pattern_p = other_plates;
            pattern_n = own_plates;
        end
    end

    assign dp = (sar_p & {9{active}}) | pattern_p;
    assign dn = (sar_n & {9{active}}) | pattern_n;

    // trial results and the trim choice
    logic [3:0]  ones;
    logic [3:0]  keep_votes;
    logic        majority;
    logic        keep;
    logic [2:0]  found;
    logic signed [4:0] measured_offset;
    logic signed [4:0] next_code;
    logic        rerun;
    logic        take_second;
    logic [2:0]  kept_a;
    logic [2:0]  kept_b;
    logic signed [4:0] kept_code;
    logic [2:0]  result;
    logic [2:0]  check_code;
    logic        prior_keep;
    logic        confirm_keep;
    logic [2:0]  confirmed;
    logic [3:0]  confirmed_sum;
    logic [5:0]  offset_sar;

    function automatic logic off_ends(input logic [2:0] a, input logic [2:0] b);
        return a != 3'd0 && a != 3'd7 && b != 3'd0 && b != 3'd7;
    endfunction

    function automatic logic [2:0] spread(input logic [2:0] a, input logic [2:0] b);
        return a >= b ? a - b : b - a;
    endfunction

    // the code whose decision at a higher bit a search's result rests on, within 1..7
    function automatic logic [2:0] confirm_code(input logic [2:0] a);
        if (a == 3'd0)
            return 3'd1;
        else if (a == 3'd7 || (a & 3'd1) == 3'd0)
            return a;
        else
            return a + 3'd1;
    endfunction

    function automatic logic signed [4:0] clamp_offset(input logic signed [5:0] code);
        if (code < -6'sd10)
            return -OFFSET_LIMIT;
        else if (code > 6'sd10)
            return OFFSET_LIMIT;
        else
            return 5'(code);
    endfunction

    function automatic logic [3:0] count_ones(input logic [8:0] votes);
        logic [3:0] total;
        total = 4'd0;
        for (int i = 0; i < 9; i++)
            total = total + {3'd0, votes[i]};
        return total;
    endfunction

    // offset code is sign and five bits, 32 at zero; a trial's nine votes are decision[9:1]
    assign offset_sar = decision[9:4];
    assign ones       = count_ones(decision[9:1]);
    assign majority   = ones >= MAJORITY;

    always_comb begin
        keep  = side == SEARCH_A ? majority : ~majority;
        found = prefix | (keep ? test_bit : 3'd0);

        measured_offset = clamp_offset(6'(signed'({1'b0, offset_sar}) - 7'sd32));

        // n_A >= n_B: v is high, one unit more of offset code takes it down
        rerun     = !off_ends(found_a, found) || spread(found_a, found) >= 3'd4;
        next_code = clamp_offset(found_a >= found ? offset_wide + 6'sd1 : offset_wide - 6'sd1);

        // the pair that stays off the ends, else the tighter one, else the first
        if (!second_pair)
            take_second = 1'b0;
        else if (off_ends(first_a, first_b) != off_ends(found_a, found))
            take_second = off_ends(found_a, found);
        else
            take_second = spread(found_a, found) < spread(first_a, first_b);
        kept_a    = second_pair && !take_second ? first_a : found_a;
        kept_b    = second_pair && !take_second ? first_b : found;
        kept_code = second_pair && !take_second ? first_code : offset_code;

        // confirmation: A keeps on ones, B on zeros; six votes against the search overturn it
        result       = side == SEARCH_A ? found_a : found_b;
        check_code   = confirm_code(result);
        prior_keep   = check_code == result;
        keep_votes   = side == SEARCH_A ? ones : 4'd9 - ones;
        confirm_keep = keep_votes >= (prior_keep ? 4'd10 - OVERTURN : OVERTURN);
        confirmed    = confirm_keep ? check_code : check_code - 3'd1;
        confirmed_sum = {1'b0, found_a} + {1'b0, confirmed};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period      <= IDLE;
            side        <= SEARCH_A;
            test_bit    <= 3'd4;
            prefix      <= 3'd0;
            second_pair <= 1'b0;
            offset_code <= 5'sd0;
            first_code  <= 5'sd0;
            found_a     <= 3'd0;
            found_b     <= 3'd0;
            first_a     <= 3'd0;
            first_b     <= 3'd0;
            trim_code   <= 3'd0;
            calibrated  <= 1'b0;
            dout_cut    <= 10'd0;
            cut_toggle  <= 1'b0;
        end else begin
            case (period)
                IDLE: begin
                    if (trim_ovr) begin
                        trim_code  <= trim_in;
                        calibrated <= 1'b1;
                        period     <= CONVERT;
                    end else begin
                        trim_code <= 3'd4;
                        period    <= OFFSET;
                    end
                end

                OFFSET: begin
                    offset_code <= measured_offset;
                    side        <= SEARCH_A;
                    test_bit    <= 3'd4;
                    prefix      <= 3'd0;
                    trim_code   <= 3'd4;
                    period      <= TRIAL;
                end

                TRIAL: if (test_bit != 3'd1) begin
                    prefix    <= found;
                    test_bit  <= test_bit >> 1;
                    trim_code <= found | (test_bit >> 1);
                end else if (side == SEARCH_A) begin
                    found_a   <= found;
                    side      <= SEARCH_B;
                    test_bit  <= 3'd4;
                    prefix    <= 3'd0;
                    trim_code <= 3'd4;
                end else if (!second_pair && rerun) begin
                    // the second pair, one unit of offset code further
                    first_a     <= found_a;
                    first_b     <= found;
                    first_code  <= offset_code;
                    second_pair <= 1'b1;
                    offset_code <= next_code;
                    side        <= SEARCH_A;
                    test_bit    <= 3'd4;
                    prefix      <= 3'd0;
                    trim_code   <= 3'd4;
                end else begin
                    // the kept pair, confirmed with its own offset code
                    found_a     <= kept_a;
                    found_b     <= kept_b;
                    offset_code <= kept_code;
                    side        <= SEARCH_A;
                    trim_code   <= confirm_code(kept_a);
                    period      <= CONFIRM;
                end

                CONFIRM: if (side == SEARCH_A) begin
                    found_a   <= confirmed;
                    side      <= SEARCH_B;
                    trim_code <= confirm_code(found_b);
                end else begin
                    found_b    <= confirmed;
                    trim_code  <= 3'((confirmed_sum + 4'd1) >> 1);
                    calibrated <= 1'b1;
                    period     <= CONVERT;
                end

                // complete and decision are read here as clk clears them through hold_n, a hold
                // path through the reset arc; undecided bits go to the middle of what is left
                default: if (!complete) begin
                    dout_cut   <= decision | ({1'b1, 9'd0} >> count);
                    cut_toggle <= ~complete_toggle;
                end
            endcase
        end
    end

    // outputs
    logic cut_newer;

    assign cut_newer = cut_toggle ^ complete_toggle;
    assign dout      = cut_newer ? dout_cut : dout_complete;
    assign done      = (complete & active) | (cut_newer & clk);
    assign cal_done  = calibrated;
    assign track     = clk;
    assign track_b   = ~clk;
    assign trim      = trim_code;
    assign trim_out  = trim_code;
    assign pre_b     = ~({3{clk}} & ~trim_code);

endmodule
