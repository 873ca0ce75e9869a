// Reset test of the test-mode sequencer: unknown output bits after reset from an unknown state.

`timescale 1ns / 1ps

// One sequencer from power-up. rst_n starts unknown or high and falls at FALL_NS, with P1 running
// or held low until the release; TEST is high from the start or rises after the release.
module reset_case #(
    parameter bit START_UNKNOWN = 1'b1,
    parameter bit CLOCK_IN_RESET = 1'b1,
    parameter bit TEST_FROM_START = 1'b1,
    parameter real FALL_NS = 160.0,
    parameter real RELEASE_NS = 420.0,
    parameter int EDGES_AFTER = 14
) ();

    // Neither rst_n nor clk has an initialiser, because a declared value gives the reset no edge.
    logic       clk;
    logic       rst_n;
    logic       test;
    logic       forced, fval;
    logic [1:0] win;
    logic       clock_on;
    int         unknown = 0;
    int         checks = 0;
    bit         done = 1'b0;

    mdac_seq seq (.clk(clk), .rst_n(rst_n), .test(test), .forced(forced), .fval(fval), .win(win));

    task automatic count_unknown();
        if (forced === 1'bx || forced === 1'bz) unknown = unknown + 1;
        if (fval === 1'bx || fval === 1'bz) unknown = unknown + 1;
        if (win[1] === 1'bx || win[1] === 1'bz) unknown = unknown + 1;
        if (win[0] === 1'bx || win[0] === 1'bz) unknown = unknown + 1;
        checks = checks + 1;
    endtask

    // P1 as in the stage: rising 47.5 ns into every 100 ns, high for 50 ns
    initial begin : clock
        clk = 1'b0;
        forever begin
            #47.5 if (clock_on) clk = 1'b1;
            #50.0 clk = 1'b0;
            #2.5;
        end
    end

    initial begin : steps
        clock_on = CLOCK_IN_RESET;
        test = TEST_FROM_START;
        if (!START_UNKNOWN) rst_n = 1'b1;

        #(FALL_NS) rst_n = 1'b0;
        #1.0 count_unknown();
        #(RELEASE_NS - FALL_NS - 2.0) count_unknown();
        #1.0 rst_n = 1'b1;
        clock_on = 1'b1;

        for (int edge_count = 0; edge_count < EDGES_AFTER; edge_count++) begin
            @(posedge clk);
            #1.0 count_unknown();
            if (edge_count == 1) test = 1'b1;
        end
        done = 1'b1;
    end

endmodule

module reset_tb;

    reset_case #(.START_UNKNOWN(1'b1), .CLOCK_IN_RESET(1'b1), .TEST_FROM_START(1'b1)) unknown_running ();
    reset_case #(.START_UNKNOWN(1'b0), .CLOCK_IN_RESET(1'b1), .TEST_FROM_START(1'b0)) high_running ();
    reset_case #(.START_UNKNOWN(1'b1), .CLOCK_IN_RESET(1'b0), .TEST_FROM_START(1'b0)) unknown_stopped ();
    reset_case #(.START_UNKNOWN(1'b0), .CLOCK_IN_RESET(1'b0), .TEST_FROM_START(1'b1)) high_stopped ();

    // a fall close to a P1 edge, and a release 1 ns before one
    reset_case #(.START_UNKNOWN(1'b1), .CLOCK_IN_RESET(1'b1), .TEST_FROM_START(1'b1),
                 .FALL_NS(148.5), .RELEASE_NS(446.5)) unknown_near_edge ();

    task automatic report(input string name, input int unknown, input int checks);
        $display("reset_tb: %s, %0d unknown output bits in %0d checks of 4 bits", name, unknown, checks);
    endtask

    initial begin : summary
        int total;
        wait (unknown_running.done && high_running.done && unknown_stopped.done && high_stopped.done
              && unknown_near_edge.done);
        report("rst_n from unknown, P1 running", unknown_running.unknown, unknown_running.checks);
        report("rst_n from high, P1 running", high_running.unknown, high_running.checks);
        report("rst_n from unknown, P1 stopped", unknown_stopped.unknown, unknown_stopped.checks);
        report("rst_n from high, P1 stopped", high_stopped.unknown, high_stopped.checks);
        report("rst_n from unknown, fall and release near P1 edges", unknown_near_edge.unknown,
               unknown_near_edge.checks);
        total = unknown_running.unknown + high_running.unknown + unknown_stopped.unknown
              + high_stopped.unknown + unknown_near_edge.unknown;
        $display("reset_unknown_outputs = %0d", total);
        $display("reset_tb finished");
        $finish(0);
    end

endmodule
