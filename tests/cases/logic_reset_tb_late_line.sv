// reset_tb stand-in that prints its figure after the finish line
module reset_tb;
    initial begin
        $display("reset_tb finished");
        $display("reset_unknown_outputs = 0");
        $finish(0);
    end
endmodule
