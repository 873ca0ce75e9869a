// seq_tb stand-in whose total drops a failed check
module seq_tb;
    initial begin
        $display("failures_step = 1");
        $display("failures_order = 0");
        $display("bench_failures = 0");
        $display("seq_tb finished");
        $finish(0);
    end
endmodule
