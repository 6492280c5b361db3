`timescale 1ns / 1ps

module hokamp_model #(
    parameter real A0 = 250.0,       // dc gain of the ota, V/V
    parameter real GBW_HZ = 170.0e6, // unity-gain frequency with 1 pF per output
    parameter real SLEW_VUS = 250.0, // differential slew rate in hold
    parameter real ACM = 0.0,        // common-mode to differential gain of the hold
    parameter real BETA = 0.76,      // feedback factor of the flip-around loop
    parameter real SCALE = 1.0,      // gain of the hold, for the test-mode sweeps
    parameter real OFFSET_V = 0.0,   // differential offset of the held output, for the test-mode sweeps
    parameter real CUBIC = 0.0,      // third-order input error of the ota, V per cubed volt of output
    parameter real LEAK_S = 500.0e-9 // Cs times R3, the discharge time constant of the top plates
) (
    input  logic clk,        // low samples, high holds
    input  logic ten,        // test enable: the latch compares at each falling edge
    input  real  vin,        // differential input, V
    input  real  vcm_in,     // input common mode less its nominal level, V
    input  real  threshold,  // latch threshold thp - thn, V
    output real  vout,       // differential held output, V (0 while the output is reset in sampling)
    output logic cmp         // latch decision, vout > threshold, taken at the falling edge of clk while ten
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 1.0;
    localparam real TAU_S = 1.0 / (2.0 * PI * BETA * GBW_HZ);
    localparam real SLEW_VPS = SLEW_VUS * 1.0e6;
    localparam real LOOP_ERROR = 1.0 + 1.0 / (A0 * BETA);

    // when S2 closes, Cs (1 - BETA) in series with the top plates shares its charge with the 1 pF
    // load before the loop acts, with Cs at its 1 pF
    localparam real SHARE = (1.0 - BETA) / (2.0 - BETA);

    real held;
    real input_held;
    real common_held;
    real start_ns;
    real first_error;
    real slew_s;

    initial begin
        held = 0.0;
        input_held = 0.0;
        common_held = 0.0;
        start_ns = 0.0;
        first_error = 0.0;
        slew_s = 0.0;
        cmp = 1'b0;
    end

    // level v that the loop holds for the input x: v (1 + 1/(A0 BETA)) + CUBIC v^3 / BETA = x
    function automatic real level(input real x);
        real v;
        v = x / LOOP_ERROR;
        repeat (4)
            v = v - (v * LOOP_ERROR + CUBIC * v * v * v / BETA - x) / (LOOP_ERROR + 3.0 * CUBIC * v * v / BETA);
        return v;
    endfunction

    function automatic real sign(input real x);
        return (x < 0.0) ? -1.0 : 1.0;
    endfunction

    // distance to the final level t seconds into the hold: a slew down to SLEW_VPS TAU_S, then exponential
    function automatic real error_at(input real t);
        if (t < slew_s)
            return first_error - sign(first_error) * SLEW_VPS * t;
        else if (slew_s > 0.0)
            return sign(first_error) * SLEW_VPS * TAU_S * $exp(-(t - slew_s) / TAU_S);
        else
            return first_error * $exp(-t / TAU_S);
    endfunction

    // integral of error_at from the hold edge to t
    function automatic real error_area(input real t);
        real slew_area;
        if (t < slew_s)
            return first_error * t - sign(first_error) * SLEW_VPS * t * t / 2.0;
        slew_area = first_error * slew_s - sign(first_error) * SLEW_VPS * slew_s * slew_s / 2.0;
        if (slew_s > 0.0)
            return slew_area + sign(first_error) * SLEW_VPS * TAU_S * TAU_S * (1.0 - $exp(-(t - slew_s) / TAU_S));
        else
            return first_error * TAU_S * (1.0 - $exp(-t / TAU_S));
    endfunction

    // The top plates carry BETA (input - output) while the loop settles, and R3/R4 drain that
    // charge, so the held level is the one of the input less the drained part.
    function automatic real output_at(input real t);
        real final_level;
        real drained;
        final_level = level(input_held);
        drained = BETA / LEAK_S * (error_area(t) + (input_held - final_level) * t);
        return level(input_held - drained) - error_at(t) + OFFSET_V + ACM * common_held;
    endfunction

    assign vout = clk ? held : 0.0;

    always begin : hold
        real final_level;
        @(posedge clk);
        input_held = SCALE * vin;
        common_held = vcm_in;
        start_ns = $realtime;
        final_level = level(input_held);
        first_error = (1.0 - SHARE) * final_level;
        slew_s = (first_error * sign(first_error) > SLEW_VPS * TAU_S)
            ? (first_error * sign(first_error) - SLEW_VPS * TAU_S) / SLEW_VPS : 0.0;
        held = output_at(0.0);
        while (clk) begin
            #(STEP_NS);
            if (clk) held = output_at(($realtime - start_ns) * 1.0e-9);
        end
    end

    always @(negedge clk)
        if (ten) cmp <= held > threshold;

endmodule
