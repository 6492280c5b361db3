`timescale 1ns / 1ps

// Full-scale steps of the test mode on a row of models with SCALE swept and a row with OFFSET_V
// swept. Each point prints its four latch decisions: +0.4 V against 0.36 V and 0.44 V, then
// -0.4 V against -0.36 V and -0.44 V.
module hokamp_model_sweep #(
    parameter real A0 = 250.0,
    parameter real GBW_HZ = 170.0e6,
    parameter real SLEW_VUS = 250.0,
    parameter real ACM = 0.0,
    parameter real BETA = 0.76,
    parameter real CUBIC = 0.0,
    parameter real LEAK_S = 500.0e-9,
    parameter real SCALE_FIRST = 0.85,
    parameter real SCALE_STEP = 0.001,
    parameter int SCALE_COUNT = 301,
    parameter real OFFSET_FIRST = -0.06,
    parameter real OFFSET_STEP = 0.0005,
    parameter int OFFSET_COUNT = 241
);

    localparam real FULL_SCALE = 0.4;
    localparam real LOWER = 0.36;
    localparam real UPPER = 0.44;

    logic clk = 1'b0;
    real vin = 0.0;
    real threshold = 0.0;
    logic [SCALE_COUNT-1:0] scale_cmp;
    logic [OFFSET_COUNT-1:0] offset_cmp;
    logic [SCALE_COUNT-1:0] scale_decisions [4];
    logic [OFFSET_COUNT-1:0] offset_decisions [4];

    for (genvar index = 0; index < SCALE_COUNT; index++) begin : by_scale
        hokamp_model #(
            .A0(A0), .GBW_HZ(GBW_HZ), .SLEW_VUS(SLEW_VUS), .ACM(ACM), .BETA(BETA), .CUBIC(CUBIC),
            .LEAK_S(LEAK_S), .SCALE(SCALE_FIRST + index * SCALE_STEP)
        ) dut (
            .clk(clk), .ten(1'b1), .vin(vin), .vcm_in(0.0), .threshold(threshold),
            .vout(), .cmp(scale_cmp[index])
        );
    end

    for (genvar index = 0; index < OFFSET_COUNT; index++) begin : by_offset
        hokamp_model #(
            .A0(A0), .GBW_HZ(GBW_HZ), .SLEW_VUS(SLEW_VUS), .ACM(ACM), .BETA(BETA), .CUBIC(CUBIC),
            .LEAK_S(LEAK_S), .OFFSET_V(OFFSET_FIRST + index * OFFSET_STEP)
        ) dut (
            .clk(clk), .ten(1'b1), .vin(vin), .vcm_in(0.0), .threshold(threshold),
            .vout(), .cmp(offset_cmp[index])
        );
    end

    initial begin
        for (int hold = 0; hold < 4; hold++) begin
            vin = (hold < 2) ? FULL_SCALE : -FULL_SCALE;
            threshold = ((hold < 2) ? 1.0 : -1.0) * ((hold % 2 == 0) ? LOWER : UPPER);
            #25 clk = 1'b1;
            #25 clk = 1'b0;
            #1;
            scale_decisions[hold] = scale_cmp;
            offset_decisions[hold] = offset_cmp;
        end
        for (int index = 0; index < SCALE_COUNT; index++)
            $display("scale %.6f %b %b %b %b", SCALE_FIRST + index * SCALE_STEP, scale_decisions[0][index],
                     scale_decisions[1][index], scale_decisions[2][index], scale_decisions[3][index]);
        for (int index = 0; index < OFFSET_COUNT; index++)
            $display("offset %.6f %b %b %b %b", OFFSET_FIRST + index * OFFSET_STEP, offset_decisions[0][index],
                     offset_decisions[1][index], offset_decisions[2][index], offset_decisions[3][index]);
        $finish;
    end

endmodule
