// seq_tb stand-in that does not compile
module seq_tb;
    initial begin
        $display("bench_failures = 0")
    end
endmodule
