// Test-mode sequencer of the MDAC stage, clocked by P1 with one rising edge per conversion.
// While test is high it forces the decision, holding fval low for HOLD_CONVERSIONS conversions,
// then high for as many, and so on. Every output falls at the first P1 edge after test falls.
// Each output changes just after a P1 edge and applies to the conversion whose amplify phase
// starts at the next P2 edge.
// win tells the tester which conversions to read (01 forced low, 10 forced high, 00 discard),
// and the first conversion of every run is discarded.

`timescale 1ns / 1ps

module mdac_seq #(
    parameter int HOLD_CONVERSIONS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    output logic       forced,
    output logic       fval,
    output logic [1:0] win
);

    localparam int COUNT_BITS = (HOLD_CONVERSIONS > 2) ? $clog2(HOLD_CONVERSIONS) : 1;
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(HOLD_CONVERSIONS - 1);

    // A run of one conversion would have no readable conversion at all.
    if (HOLD_CONVERSIONS < 2) begin : check_hold
        $error("mdac_seq: HOLD_CONVERSIONS must be 2 or more");
    end

    logic                  test_sync;
    logic                  forced_q;
    logic                  fval_q;
    logic [1:0]            win_q;
    logic [COUNT_BITS-1:0] count;
    logic                  forced_next;
    logic                  fval_next;
    logic [COUNT_BITS-1:0] count_next;

    // next state
    always_comb begin
        forced_next = 1'b0;
        fval_next   = 1'b0;
        count_next  = '0;
        if (test_sync) begin
            forced_next = 1'b1;
            if (forced_q) begin
                fval_next  = fval_q;
                count_next = count + 1'b1;
                if (count == LAST) begin
                    fval_next  = ~fval_q;
                    count_next = '0;
                end
            end
        end
    end

    // test is asynchronous to P1, so it passes one flop before anything else sees it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 1'b0;
            forced_q  <= 1'b0;
            fval_q    <= 1'b0;
            count     <= '0;
            win_q     <= 2'b00;
        end else begin
            test_sync <= test;
            forced_q  <= forced_next;
            fval_q    <= fval_next;
            count     <= count_next;
            if (forced_next && count_next != '0)
                win_q <= fval_next ? 2'b10 : 2'b01;
            else
                win_q <= 2'b00;
        end
    end

    // The state registers follow test_sync one edge late, so the outputs are masked by it. Otherwise
    // the first conversion after TEST falls, which samples VINP and VINN, would still be forced.
    assign forced = forced_q & test_sync;
    assign fval   = fval_q & test_sync;
    assign win    = win_q & {2{test_sync}};

endmodule
