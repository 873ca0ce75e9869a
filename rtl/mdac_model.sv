// Real-number model of the MDAC stage, with the stage's pins and clocks. The input (or the pads in
// test mode) is sampled when P1E falls and compared with the comparator's threshold, and the decision,
// or FVAL while FORCE is high, is registered at P2's rising edge as in dacctl. During P2 the output
// settles with one pole towards 1.9 Vin -/+ half the DAC step, less the finite-gain error. While P2 is
// low the output short holds both outputs at the common mode.

`timescale 1ns / 1ps

module mdac_model #(
    parameter real OTA_GAIN_DB = 86.0,
    parameter real TAU_NS = 3.0,
    parameter real THRESHOLD_MV = 0.0,
    parameter real DAC_STEP_MV = 950.0,
    parameter real UPDATE_NS = 0.1
) (
    input  real  VINP,
    input  real  VINN,
    input  real  PADP,
    input  real  PADN,
    input  real  REFP,
    input  real  REFN,
    input  logic P1,
    input  logic P1E,
    input  logic P2,
    input  logic TEST,
    input  logic FORCE,
    input  logic FVAL,
    output real  VOUTP,
    output real  VOUTN,
    output logic DOUT
);

    // capacitor array, pF
    localparam real CS1 = 0.95;
    localparam real CS2 = 0.95;
    localparam real CF = 1.0;
    // OTA input pair (W 80, L 0.25), sw_top junctions and top-plate wiring, estimate
    localparam real CX = 0.18;

    localparam real VCMO = 0.65;
    // the DAC step is measured with the bench's 0.5 V reference, and scales with the reference applied
    localparam real VREF_MEASURED = 0.5;

    localparam real IDEAL_GAIN = (CS1 + CS2) / CF;
    localparam real BETA = CF / (CS1 + CS2 + CF + CX);
    localparam real OTA_GAIN = 10.0 ** (OTA_GAIN_DB / 20.0);
    localparam real CLOSED_GAIN = IDEAL_GAIN / (1.0 + 1.0 / (OTA_GAIN * BETA));

    real  sampled;
    real  target;
    real  vout;
    real  started;
    logic decision;

    // sampling and comparator
    always @(negedge P1E) begin
        sampled  = TEST ? PADP - PADN : VINP - VINN;
        decision = sampled * 1.0e3 > THRESHOLD_MV;
    end

    // decision register and amplify phase
    always @(posedge P2) begin : amplify
        real half_step;
        DOUT = FORCE ? FVAL : decision;
        half_step = 0.5e-3 * DAC_STEP_MV * (REFP - REFN) / VREF_MEASURED;
        target = CLOSED_GAIN * sampled - (DOUT ? half_step : -half_step);
        started = $realtime;
        while (P2 === 1'b1) begin
            vout = target * (1.0 - $exp(-($realtime - started) / TAU_NS));
            VOUTP = VCMO + 0.5 * vout;
            VOUTN = VCMO - 0.5 * vout;
            #(UPDATE_NS);
        end
    end

    // output short
    always @(negedge P2) begin
        vout = 0.0;
        VOUTP = VCMO;
        VOUTN = VCMO;
    end

    initial begin
        vout = 0.0;
        VOUTP = VCMO;
        VOUTN = VCMO;
    end

endmodule
