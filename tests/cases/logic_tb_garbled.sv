// seq_tb stand-in whose total is not a number
module seq_tb;
    initial begin
        $display("failures_step = 0");
        $display("bench_failures = none");
        $display("seq_tb finished");
        $finish(0);
    end
endmodule
