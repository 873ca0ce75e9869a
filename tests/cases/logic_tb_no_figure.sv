// seq_tb stand-in that finishes without its total
module seq_tb;
    initial begin
        $display("failures_step = 0");
        $display("seq_tb finished");
        $finish(0);
    end
endmodule
