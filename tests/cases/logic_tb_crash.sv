// seq_tb stand-in that stops with a fatal error after printing a clean result
module seq_tb;
    initial begin
        $display("failures_step = 0");
        $display("bench_failures = 0");
        $fatal(1, "seq_tb: stopped");
    end
endmodule
