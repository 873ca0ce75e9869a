// Self-checking testbench of the test-mode sequencer driving the stage's model in test mode.

`timescale 1ns / 1ps

module seq_tb;

    localparam int HOLD = 4;
    localparam real DAC_STEP_MV = 950.0;
    localparam real STEP_BOUND = 1.0e-6;
    localparam real INPUT_CM = 0.4;
    localparam real READ_DELAY = 44.4;
    localparam int MAX_CONVERSIONS = 256;
    localparam int MAX_RUNS = 32;
    localparam int MAX_MESSAGES = 40;

    // The normal input differs from every pad level, so a conversion that sampled it shows up.
    localparam real NORMAL_INPUT = 0.1;

    // conversion status against TEST, from the P1 edge that sets the outputs to the sampling instant
    localparam int TEST_HIGH = 0;
    localparam int TEST_LOW = 1;
    localparam int TEST_MOVED = 2;

    real  vinp = INPUT_CM + 0.5 * NORMAL_INPUT, vinn = INPUT_CM - 0.5 * NORMAL_INPUT;
    real  padp = INPUT_CM, padn = INPUT_CM;
    real  refp = 0.65, refn = 0.15;
    logic p1 = 1'b0, p1e = 1'b0, p2 = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic forced, fval;
    logic [1:0] win;
    real  voutp, voutn;
    logic dout;

    mdac_seq #(.HOLD_CONVERSIONS(HOLD)) seq (
        .clk(p1), .rst_n(rst_n), .test(test), .forced(forced), .fval(fval), .win(win)
    );

    mdac_model #(
        .OTA_GAIN_DB(86.0), .TAU_NS(3.0), .THRESHOLD_MV(0.0), .DAC_STEP_MV(DAC_STEP_MV)
    ) model (
        .VINP(vinp), .VINN(vinn), .PADP(padp), .PADN(padn), .REFP(refp), .REFN(refn),
        .P1(p1), .P1E(p1e), .P2(p2), .TEST(test), .FORCE(forced), .FVAL(fval),
        .VOUTP(voutp), .VOUTN(voutn), .DOUT(dout)
    );

    // failure counts, one for each check
    int failures_step = 0;
    int failures_order = 0;
    int failures_first_discarded = 0;
    int failures_test_low = 0;
    int failures_straddle = 0;
    int failures_reset = 0;
    int failures_window_code = 0;
    int failures_unknown = 0;
    int messages = 0;

    // one record for each conversion, filled at P2's rising edge and at the read instant
    int         conversions = 0;
    realtime    edge_at[MAX_CONVERSIONS];
    int         status[MAX_CONVERSIONS];
    int         run_of[MAX_CONVERSIONS];
    bit         reset_hit[MAX_CONVERSIONS];
    logic       forced_at[MAX_CONVERSIONS];
    logic       fval_at[MAX_CONVERSIONS];
    logic [1:0] win_at[MAX_CONVERSIONS];
    logic       dout_at[MAX_CONVERSIONS];
    real        residue[MAX_CONVERSIONS];
    real        pads_at[MAX_CONVERSIONS];

    function automatic bit unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    task automatic fail(inout int count, input string text);
        count = count + 1;
        if (messages < MAX_MESSAGES) $display("seq_tb: %s", text);
        messages = messages + 1;
    endtask

    // conversions: P1 47.5 to 97.5 ns, P1E falls at 97 ns, P2 100 to 145 ns
    initial begin : clocks
        #47.5;
        forever begin
            p1 = 1'b1;
            p1e = 1'b1;
            #49.5 p1e = 1'b0;
            #0.5 p1 = 1'b0;
            #2.5 p2 = 1'b1;
            #45.0 p2 = 1'b0;
            #2.5;
        end
    end

    // runs: each begins when TEST rises with reset released, or reset is released with TEST high
    int      run = 0;
    bit      in_run = 1'b0;
    realtime run_start = 0.0;

    always @(posedge test) if (rst_n === 1'b1) begin
        run = run + 1;
        in_run = 1'b1;
        run_start = $realtime;
    end

    always @(posedge rst_n) if (test === 1'b1) begin
        run = run + 1;
        in_run = 1'b1;
        run_start = $realtime;
    end

    always @(negedge test) in_run = 1'b0;

    always @(negedge rst_n) begin
        in_run = 1'b0;
        #0.5;
        if (forced !== 1'b0 || fval !== 1'b0 || win !== 2'b00)
            fail(failures_reset, $sformatf("outputs %b %b %b 0.5 ns after reset at %.1f ns",
                                           forced, fval, win, $realtime - 0.5));
    end

    // TEST and reset seen by the conversion whose outputs this P1 edge sets
    realtime edge_time;
    logic    test_at_edge;
    bit      test_moved;
    bit      reset_seen;
    int      test_status;
    bit      sampled_in_run;

    always @(posedge p1) begin
        edge_time = $realtime;
        test_at_edge = test;
        test_moved = 1'b0;
        reset_seen = (rst_n !== 1'b1);
    end

    always @(test) test_moved = 1'b1;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge p1e) begin
        if (test_moved || test_at_edge !== test) test_status = TEST_MOVED;
        else if (test === 1'b1) test_status = TEST_HIGH;
        else test_status = TEST_LOW;
        sampled_in_run = in_run && run_start < edge_time;
    end

    always @(posedge p2) begin : record
        int k;
        k = conversions;
        if (k == MAX_CONVERSIONS) $fatal(1, "seq_tb: more than %0d conversions", MAX_CONVERSIONS);
        conversions = conversions + 1;
        edge_at[k] = edge_time;
        status[k] = test_status;
        reset_hit[k] = reset_seen;
        run_of[k] = (sampled_in_run && test_status == TEST_HIGH && !reset_seen) ? run : 0;
        forced_at[k] = forced;
        fval_at[k] = fval;
        win_at[k] = win;
        pads_at[k] = padp - padn;
        // #0 lets the model's own update at the read instant go first
        #(READ_DELAY);
        #0;
        dout_at[k] = dout;
        residue[k] = voutp - voutn;
    end

    // checks on each conversion by itself
    task automatic check_conversions();
        for (int k = 0; k < conversions; k++) begin
            if (unknown(forced_at[k]) || unknown(fval_at[k]) || unknown(win_at[k][1])
                    || unknown(win_at[k][0]) || unknown(dout_at[k]))
                fail(failures_unknown, $sformatf("conversion from %.1f ns: unknown outputs %b %b %b %b",
                                                 edge_at[k], forced_at[k], fval_at[k], win_at[k], dout_at[k]));

            if (reset_hit[k] && (forced_at[k] !== 1'b0 || fval_at[k] !== 1'b0 || win_at[k] !== 2'b00))
                fail(failures_reset, $sformatf("conversion from %.1f ns: outputs %b %b %b under reset",
                                               edge_at[k], forced_at[k], fval_at[k], win_at[k]));

            if (status[k] == TEST_LOW && (forced_at[k] !== 1'b0 || win_at[k] !== 2'b00))
                fail(failures_test_low, $sformatf("conversion from %.1f ns: FORCE %b, win %b with TEST low",
                                                  edge_at[k], forced_at[k], win_at[k]));

            if (status[k] == TEST_MOVED && win_at[k] !== 2'b00)
                fail(failures_straddle, $sformatf("conversion from %.1f ns: win %b while TEST changed",
                                                  edge_at[k], win_at[k]));

            if (win_at[k] !== 2'b00 && (forced_at[k] !== 1'b1 || dout_at[k] !== fval_at[k]
                    || win_at[k] !== (fval_at[k] === 1'b1 ? 2'b10 : 2'b01)))
                fail(failures_window_code, $sformatf("conversion from %.1f ns: win %b with FORCE %b, FVAL %b, DOUT %b",
                                                     edge_at[k], win_at[k], forced_at[k], fval_at[k],
                                                     dout_at[k]));
        end
    endtask

    // checks on each run: discarded start, hold order, S1 - S2
    task automatic check_run(input int r);
        int  members, position, low_count, high_count;
        bit  forcing;
        real low_sum, high_sum, step, pads;
        members = 0;
        position = 0;
        forcing = 1'b0;
        low_count = 0;
        high_count = 0;
        low_sum = 0.0;
        high_sum = 0.0;
        pads = 0.0;
        for (int k = 0; k < conversions; k++) if (run_of[k] == r) begin
            members = members + 1;
            pads = pads_at[k];

            if (!forcing) begin
                if (win_at[k] !== 2'b00)
                    fail(failures_first_discarded,
                         $sformatf("run %0d, conversion from %.1f ns: win %b at or before the first forced conversion",
                                   r, edge_at[k], win_at[k]));
                forcing = (forced_at[k] === 1'b1);
            end else if (forced_at[k] !== 1'b1) begin
                fail(failures_order, $sformatf("run %0d, conversion from %.1f ns: forcing stopped inside the run",
                                               r, edge_at[k]));
            end

            if (forced_at[k] === 1'b1) begin
                if (fval_at[k] !== (((position / HOLD) % 2 == 1) ? 1'b1 : 1'b0))
                    fail(failures_order, $sformatf("run %0d, conversion from %.1f ns: FVAL %b in forced conversion %0d",
                                                   r, edge_at[k], fval_at[k], position + 1));
                position = position + 1;
            end

            if (win_at[k] === 2'b01) begin
                low_count = low_count + 1;
                low_sum = low_sum + residue[k];
            end else if (win_at[k] === 2'b10) begin
                high_count = high_count + 1;
                high_sum = high_sum + residue[k];
            end
        end

        if (low_count == 0 || high_count == 0) begin
            fail(failures_step, $sformatf("run %0d: %0d low and %0d high windows in %0d conversions",
                                          r, low_count, high_count, members));
        end else begin
            step = low_sum / low_count - high_sum / high_count;
            $display("seq_tb: run %0d, pads %.3f V, %0d low and %0d high windows, S1 - S2 %.6f mV",
                     r, pads, low_count, high_count, 1.0e3 * step);
            if (step - 1.0e-3 * DAC_STEP_MV > STEP_BOUND || 1.0e-3 * DAC_STEP_MV - step > STEP_BOUND)
                fail(failures_step, $sformatf("run %0d: S1 - S2 %.6f mV against the model's %.6f mV",
                                              r, 1.0e3 * step, DAC_STEP_MV));
        end
    endtask

    task automatic at(input realtime time_ns);
        if (time_ns < $realtime) $fatal(1, "seq_tb: stimulus at %.1f ns is in the past", time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic set_pads(input real difference);
        padp = INPUT_CM + 0.5 * difference;
        padn = INPUT_CM - 0.5 * difference;
    endtask

    // Conversion k has its P1 edge at 100 k + 47.5 ns and samples at 100 k + 97 ns. TEST only falls
    // between a sampling instant and the next P1 edge, because the outputs of the conversion in
    // progress were set at its P1 edge and nothing can withdraw them.
    initial begin : stimulus
        int total;

        // reset from power-up, TEST low
        at(5.0); rst_n = 1'b0;
        at(25.0); rst_n = 1'b1;

        // run 1, pads at zero: TEST rises and falls away from P1's edges
        at(320.0); test = 1'b1;
        at(2120.0); test = 1'b0;

        // run 2, pads at +0.2 V: TEST rises 1 ns before a P1 edge and falls 2 ns before one
        at(2200.0); set_pads(0.2);
        at(2446.5); test = 1'b1;
        at(4245.5); test = 1'b0;

        // run 3: TEST back 3 ns after the P1 edge, so it was low at that edge alone
        at(4250.5); test = 1'b1;

        // run 4, pads at -0.2 V: reset mid-run away from P1's edges
        at(5870.0); rst_n = 1'b0;
        at(5880.0); set_pads(-0.2);
        at(6020.0); rst_n = 1'b1;

        // run 5: reset 1 ns after a P1 edge, released 1 ns before one
        at(7748.5); rst_n = 1'b0;
        at(7946.5); rst_n = 1'b1;

        // run 6, pads at zero: TEST falls 1.5 ns after P1 falls and rises 1 ns after a P1 edge
        at(9699.0); test = 1'b0;
        at(9800.0); set_pads(0.0);
        at(10048.5); test = 1'b1;

        // run 7, pads at +0.2 V: TEST falls, reset comes and TEST rises under it
        at(11920.0); test = 1'b0;
        at(12000.0); set_pads(0.2);
        at(12020.0); rst_n = 1'b0;
        at(12120.0); test = 1'b1;
        at(12246.0); rst_n = 1'b1;

        // TEST low to the end
        at(13920.0); test = 1'b0;
        at(14200.0);

        check_conversions();
        for (int r = 1; r <= run; r++) check_run(r);

        total = failures_step + failures_order + failures_first_discarded + failures_test_low
              + failures_straddle + failures_reset + failures_window_code + failures_unknown;
        $display("failures_step = %0d", failures_step);
        $display("failures_order = %0d", failures_order);
        $display("failures_first_discarded = %0d", failures_first_discarded);
        $display("failures_test_low = %0d", failures_test_low);
        $display("failures_straddle = %0d", failures_straddle);
        $display("failures_reset = %0d", failures_reset);
        $display("failures_window_code = %0d", failures_window_code);
        $display("failures_unknown = %0d", failures_unknown);
        $display("bench_failures = %0d", total);
        $display("seq_tb finished");
        $finish(0);
    end

endmodule
