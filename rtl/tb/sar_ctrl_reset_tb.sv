module sar_ctrl_reset_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam int PERIOD = 2000;
    localparam int TRACK = 500;
    localparam int DELAY = 40;
    localparam int DECIDE = 10;
    localparam logic [2:0] OVERRIDE_CODE = 3'd5;

    // measurements after a release without override: offset step, A, B, the second pair, then
    // the confirmation of A and of B
    localparam int OFFSET_STEP = 0;
    localparam int SEARCH_A = 1;
    localparam int SEARCH_B = 4;
    localparam int SECOND_A = 7;
    localparam int SECOND_B = 10;
    localparam int CONFIRM_A = 13;
    localparam int CONFIRM_B = 14;
    localparam int CONVERSION = 15;

    logic       clk = 1'b1;
    logic       rst_n;
    logic       trim_ovr = 1'b0;
    logic [2:0] trim_in = OVERRIDE_CODE;
    logic       valid;
    logic       outp;
    logic       dly_out;
    logic       track;
    logic       track_b;
    logic       cmp_rst;
    logic       dly_in;
    logic [8:0] dp;
    logic [8:0] dn;
    logic [2:0] trim;
    logic [2:0] pre_b;
    logic [9:0] dout;
    logic       done;
    logic       cal_done;
    logic [2:0] trim_out;

    sar_ctrl dut (.*);

    always begin
        clk = 1'b1;
        #TRACK;
        clk = 1'b0;
        #(PERIOD - TRACK);
    end

    // delay cell and comparator as inertial delays, so a request withdrawn by reset gives no edge
    logic decision = 1'b1;

    assign #(DELAY, 2) dly_out = dly_in;
    assign #(DECIDE - 2, 1) outp = ~cmp_rst & decision;
    assign #(DECIDE, 1) valid = ~cmp_rst;

    // all ones in calibration send both searches to the ends, so the second pair runs
    logic [7:0] random_bits = 8'hb5;

    always @(negedge cmp_rst) begin
        random_bits = {random_bits[6:0], random_bits[7] ^ random_bits[5] ^ random_bits[4] ^ random_bits[3]};
        decision = cal_done === 1'b1 ? random_bits[0] : 1'b1;
    end

    // unknown output bits, gathered from one reset to the next
    logic [42:0] outputs;
    logic [42:0] settled;
    logic [42:0] unknown_seen = '0;
    logic armed = 1'b0;
    int unknown_outputs = 0;
    int failed_checks = 0;
    string case_name;
    logic overridden = 1'b0;

    // 1 ps of inertial delay hides the zero-time steps of the event order
    assign outputs = {track, track_b, cmp_rst, dly_in, dp, dn, trim, pre_b, dout, done, cal_done, trim_out};
    assign #0.001 settled = outputs;

    task automatic mark_unknown();
        for (int i = 0; i < $bits(settled); i++)
            if ($isunknown(settled[i])) unknown_seen[i] = 1'b1;
    endtask

    always @(settled) if (armed) mark_unknown();

    task automatic fail(input string text);
        failed_checks++;
        $display("FAIL %0s: %0s at %0d ns", case_name, text, $time);
    endtask

    task automatic check_reset_values();
        if (dp !== 9'd0 || dn !== 9'd0 || cmp_rst !== 1'b1 || cal_done !== 1'b0 || dly_in !== 1'b0 || done !== 1'b0)
            fail($sformatf("in reset dp %h dn %h cmp_rst %b dly_in %b done %b cal_done %b",
                           dp, dn, cmp_rst, dly_in, done, cal_done));
    endtask

    // a state the test cannot reach is a test that cannot run
    longint deadline = 40 * PERIOD;

    always #100 if ($time > deadline) $fatal(1, "%0s: state not reached by %0d ns", case_name, $time);

    task automatic expect_state(input logic ok, input string state);
        if (ok !== 1'b1) $fatal(1, "%0s: not %0s at %0d ns", case_name, state, $time);
    endtask

    // rst_n low now, held at least hold ns, released in the chosen clk phase
    task automatic reset(input int hold, input logic release_high);
        unknown_outputs += $countones(unknown_seen);
        unknown_seen = '0;
        rst_n = 1'b0;
        armed = 1'b1;
        #1 mark_unknown();
        check_reset_values();
        repeat (hold / 100) #100 check_reset_values();
        if (release_high) begin
            if (!clk) @(posedge clk);
            #100;
        end else begin
            if (clk) @(negedge clk);
            #300;
        end
        check_reset_values();
        rst_n = 1'b1;
        overridden = trim_ovr;
        deadline = $time + 20 * PERIOD;
    endtask

    typedef enum {TRACKING, DELAYING, DECIDING, DECIDED, FINISHED} point_t;

    // trim under test in each measurement when every decision is 1
    logic [2:0] search_trim [15] = '{4, 4, 6, 7, 4, 2, 1, 4, 6, 7, 4, 2, 1, 7, 1};

    // the cycle-th event of a point in the given period after the last release
    task automatic reach(input int measurement, input point_t point, input int cycle);
        longint fall;
        repeat (measurement + 1) @(posedge clk);
        #1;
        if (!overridden && measurement < CONVERSION)
            expect_state(trim === search_trim[measurement], $sformatf("at trim %0d", search_trim[measurement]));
        if (point != TRACKING) @(negedge clk);
        fall = $time;
        case (point)
            TRACKING: begin
                #199;
                expect_state(clk && cmp_rst, "tracking");
            end
            DELAYING: begin
                repeat (cycle) @(posedge dly_in);
                #(DELAY / 2);
                expect_state(dly_in && !dly_out, "waiting for the delay");
            end
            DECIDING: begin
                repeat (cycle) @(negedge cmp_rst);
                #(DECIDE / 2);
                expect_state(!cmp_rst && !valid, "waiting for a decision");
            end
            DECIDED: begin
                repeat (cycle) @(posedge valid);
                #0.5;
                expect_state(valid && cmp_rst, "just decided");
            end
            FINISHED: begin
                repeat (cycle) @(posedge valid);
                #100;
                expect_state(cmp_rst && !dly_in, "past the last decision");
            end
        endcase
        expect_state($time - fall < PERIOD - TRACK, "in the same period");
    endtask

    task automatic expect_calibrated(input string text);
        if (cal_done !== 1'b1) fail($sformatf("cal_done %b %0s", cal_done, text));
    endtask

    task automatic idle_case(input string name, input int hold, input logic release_high);
        case_name = name;
        #300 reset(hold, release_high);
    endtask

    task automatic calibration_case(input string name, input int measurement, input point_t point, input int cycle,
                                    input int hold, input logic release_high);
        case_name = name;
        reach(measurement, point, cycle);
        if (cal_done !== 1'b0) fail($sformatf("cal_done %b before calibration ends", cal_done));
        reset(hold, release_high);
    endtask

    // trim_ovr changes just before a reset; the controller reads it at the first clk rise after the release
    task automatic conversion_case(input string name, input point_t point, input int cycle,
                                   input int hold, input logic release_high, input logic next_override = 1'b0);
        case_name = name;
        reach(overridden ? 0 : CONVERSION, point, cycle);
        expect_calibrated("after the release");
        if (overridden && trim !== OVERRIDE_CODE) fail($sformatf("trim %b with override %b", trim, OVERRIDE_CODE));
        if (point == FINISHED && done !== 1'b1) fail($sformatf("done %b after ten decisions", done));
        trim_ovr = next_override;
        reset(hold, release_high);
    endtask

    initial begin
        case_name = "power-up";
        #10 reset(700, 1'b0);
        idle_case("idle, before the first clk rise", 300, 1'b1);

        calibration_case("offset step, tracking", OFFSET_STEP, TRACKING, 0, 30, 1'b1);
        calibration_case("offset step, flip delay", OFFSET_STEP, DELAYING, 1, 300, 1'b0);
        calibration_case("offset step, first decision pending", OFFSET_STEP, DECIDING, 1, 1700, 1'b1);
        calibration_case("offset step, third decision pending", OFFSET_STEP, DECIDING, 3, 30, 1'b0);
        calibration_case("offset step, after its sixth decision", OFFSET_STEP, FINISHED, 6, 2500, 1'b0);

        calibration_case("A-search, tracking", SEARCH_A, TRACKING, 0, 300, 1'b0);
        calibration_case("A-search, flip delay", SEARCH_A + 1, DELAYING, 1, 30, 1'b1);
        calibration_case("A-search, delay before its first decision", SEARCH_A + 2, DELAYING, 2, 300, 1'b0);
        calibration_case("A-search, second decision pending", SEARCH_A + 1, DECIDING, 2, 700, 1'b1);
        calibration_case("A-search, just decided", SEARCH_A, DECIDED, 1, 30, 1'b0);
        calibration_case("A-search, fifth decision pending", SEARCH_A + 1, DECIDING, 5, 30, 1'b0);
        calibration_case("A-search, after its ninth decision", SEARCH_A + 2, FINISHED, 9, 300, 1'b1);

        calibration_case("B-search, tracking", SEARCH_B, TRACKING, 0, 30, 1'b0);
        calibration_case("B-search, flip delay", SEARCH_B, DELAYING, 1, 700, 1'b1);
        calibration_case("B-search, first decision pending", SEARCH_B + 1, DECIDING, 1, 300, 1'b0);
        calibration_case("B-search, delay between decisions", SEARCH_B + 2, DELAYING, 3, 30, 1'b1);
        calibration_case("B-search, after its ninth decision", SEARCH_B + 1, FINISHED, 9, 2500, 1'b0);

        calibration_case("second A-search, tracking", SECOND_A + 1, TRACKING, 0, 300, 1'b1);
        calibration_case("second A-search, flip delay", SECOND_A, DELAYING, 1, 30, 1'b0);
        calibration_case("second A-search, third decision pending", SECOND_A + 2, DECIDING, 3, 700, 1'b0);
        calibration_case("second A-search, just decided", SECOND_A, DECIDED, 2, 300, 1'b1);

        calibration_case("second B-search, tracking", SECOND_B + 2, TRACKING, 0, 30, 1'b1);
        calibration_case("second B-search, flip delay", SECOND_B + 1, DELAYING, 1, 300, 1'b0);
        calibration_case("second B-search, second decision pending", SECOND_B, DECIDING, 2, 30, 1'b1);
        calibration_case("second B-search, eighth delay", SECOND_B + 1, DELAYING, 8, 300, 1'b1);
        calibration_case("second B-search, after its ninth decision", SECOND_B + 2, FINISHED, 9, 1700, 1'b0);

        calibration_case("A confirmation, tracking", CONFIRM_A, TRACKING, 0, 30, 1'b0);
        calibration_case("A confirmation, flip delay", CONFIRM_A, DELAYING, 1, 300, 1'b1);
        calibration_case("A confirmation, sixth decision pending", CONFIRM_A, DECIDING, 6, 700, 1'b0);
        calibration_case("A confirmation, after its ninth decision", CONFIRM_A, FINISHED, 9, 30, 1'b1);
        calibration_case("B confirmation, tracking", CONFIRM_B, TRACKING, 0, 300, 1'b1);
        calibration_case("B confirmation, third decision just made", CONFIRM_B, DECIDED, 3, 30, 1'b0);
        calibration_case("B confirmation, after its ninth decision", CONFIRM_B, FINISHED, 9, 2500, 1'b0);

        conversion_case("conversion, tracking", TRACKING, 0, 300, 1'b0);
        conversion_case("conversion, first delay", DELAYING, 1, 30, 1'b1);
        conversion_case("conversion, sign decision pending", DECIDING, 1, 700, 1'b0);
        conversion_case("conversion, fifth delay", DELAYING, 5, 300, 1'b1);
        conversion_case("conversion, ninth decision just made", DECIDED, 9, 30, 1'b0);
        conversion_case("conversion, tenth decision pending", DECIDING, 10, 2500, 1'b1);
        conversion_case("conversion, after done", FINISHED, 10, 300, 1'b0, 1'b1);

        conversion_case("override, tracking", TRACKING, 0, 30, 1'b0, 1'b1);
        idle_case("override, idle", 300, 1'b0);
        conversion_case("override, sign decision pending", DECIDING, 1, 700, 1'b1, 1'b1);
        conversion_case("override, seventh delay", DELAYING, 7, 1700, 1'b0, 1'b1);
        conversion_case("override, after done", FINISHED, 10, 300, 1'b1);

        // the last release runs through calibration into a conversion
        case_name = "after the last release";
        reach(CONVERSION + 1, FINISHED, 10);
        expect_calibrated("at the end");
        unknown_outputs += $countones(unknown_seen);

        $display("unknown_outputs = %0d", unknown_outputs);
        if (failed_checks != 0) $fatal(1, "%0d failed checks", failed_checks);
        $finish(0);
    end

endmodule
