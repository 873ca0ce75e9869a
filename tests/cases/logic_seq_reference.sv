// Sequencer with the ports of mdac_seq whose outputs drop at the first P1 edge after TEST falls,
// a known-good design for the logic bench's tests.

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

    logic       test_sync;
    logic       running;
    logic       level;
    logic [1:0] flag;
    logic [7:0] count;

    // The registered state is masked by the synchroniser flop, so the outputs fall with it.
    assign forced = running & test_sync;
    assign fval = level & test_sync;
    assign win = flag & {2{test_sync}};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 1'b0;
            running <= 1'b0;
            level <= 1'b0;
            flag <= 2'b00;
            count <= 8'd0;
        end else begin
            test_sync <= test;
            if (!test_sync) begin
                running <= 1'b0;
                level <= 1'b0;
                flag <= 2'b00;
                count <= 8'd0;
            end else if (!running) begin
                running <= 1'b1;
                level <= 1'b0;
                flag <= 2'b00;
                count <= 8'd1;
            end else if (count == HOLD_CONVERSIONS) begin
                level <= ~level;
                flag <= 2'b00;
                count <= 8'd1;
            end else begin
                flag <= level ? 2'b10 : 2'b01;
                count <= count + 8'd1;
            end
        end
    end

endmodule
