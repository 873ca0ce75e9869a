// reset_tb stand-in that finishes without its figure
module reset_tb;
    initial begin
        $display("reset_tb finished");
        $finish(0);
    end
endmodule
