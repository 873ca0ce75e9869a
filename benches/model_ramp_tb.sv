// Drives mdac_model with the ramp bench's clocks and one input per conversion (+points=FILE, volts
// differential), and writes each conversion's input, DOUT and output at the next stage's sampling
// instant, 44.4 ns into P2 (+out=FILE).

`timescale 1ns / 1ps

module model_ramp_tb #(
    parameter real OTA_GAIN_DB = 86.0,
    parameter real TAU_NS = 3.0,
    parameter real THRESHOLD_MV = 0.0,
    parameter real DAC_STEP_MV = 950.0
);

    localparam real PERIOD = 100.0;
    localparam real INPUT_CM = 0.4;
    localparam int MAX_POINTS = 8192;

    real  vinp = INPUT_CM, vinn = INPUT_CM;
    real  padp = INPUT_CM, padn = INPUT_CM;
    real  refp = 0.65, refn = 0.15;
    logic p1 = 1'b1, p1e = 1'b1, p2 = 1'b0;
    logic test = 1'b0, force_decision = 1'b0, fval = 1'b0;
    real  voutp, voutn;
    logic dout;

    mdac_model #(
        .OTA_GAIN_DB(OTA_GAIN_DB), .TAU_NS(TAU_NS), .THRESHOLD_MV(THRESHOLD_MV),
        .DAC_STEP_MV(DAC_STEP_MV)
    ) dut (
        .VINP(vinp), .VINN(vinn), .PADP(padp), .PADN(padn), .REFP(refp), .REFN(refn),
        .P1(p1), .P1E(p1e), .P2(p2), .TEST(test), .FORCE(force_decision), .FVAL(fval),
        .VOUTP(voutp), .VOUTN(voutn), .DOUT(dout)
    );

    real    inputs[MAX_POINTS];
    integer count;

    task automatic read_points();
        string  path;
        integer handle, status;
        real    value;
        if (!$value$plusargs("points=%s", path)) $fatal(1, "model_ramp_tb: no +points=FILE");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_ramp_tb: cannot open %s", path);
        count = 0;
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%f\n", value);
            if (status != 1) $fatal(1, "model_ramp_tb: unreadable line %0d of %s", count + 1, path);
            if (count == MAX_POINTS) $fatal(1, "model_ramp_tb: more than %0d points", MAX_POINTS);
            inputs[count] = value;
            count = count + 1;
        end
        $fclose(handle);
        if (count == 0) $fatal(1, "model_ramp_tb: %s holds no points", path);
    endtask

    // conversions as in the ramp bench: P1 47.5 to 97.5 ns, P1E falls at 97 ns, P2 100 to 145 ns, and
    // the next input 20 ns into P2
    initial begin : run
        string  path;
        integer out, k;
        read_points();
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_ramp_tb: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "model_ramp_tb: cannot write %s", path);
        $fdisplay(out, "vin_mv decision output_mv");
        vinp = INPUT_CM + 0.5 * inputs[0];
        vinn = INPUT_CM - 0.5 * inputs[0];
        #97.0;
        for (k = 0; k < count; k = k + 1) begin
            p1e = 1'b0;
            #0.5 p1 = 1'b0;
            #2.5 p2 = 1'b1;
            #20.0;
            if (k + 1 < count) begin
                vinp = INPUT_CM + 0.5 * inputs[k + 1];
                vinn = INPUT_CM - 0.5 * inputs[k + 1];
            end
            // #0 lets the model's own update at this instant go first
            #24.4;
            #0 $fdisplay(out, "%.6f %0d %.6f", 1e3 * inputs[k], dout, 1e3 * (voutp - voutn));
            #0.6 p2 = 1'b0;
            #2.5 p1 = 1'b1;
            p1e = 1'b1;
            #49.5;
        end
        $fclose(out);
        $finish;
    end

endmodule
