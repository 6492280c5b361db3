`timescale 1ns / 1ps

// Each line of +stimulus= is one hold: rising and falling edge (ns), the input sampled at the rising
// edge (V), its common mode (V), the latch threshold (V) and ten. Each line of +result= is the hold's
// number, the output read READ_NS after its rising edge, and cmp after its falling edge.
module hokamp_model_tb #(
    parameter real A0 = 250.0,
    parameter real GBW_HZ = 170.0e6,
    parameter real SLEW_VUS = 250.0,
    parameter real ACM = 0.0,
    parameter real BETA = 0.76,
    parameter real SCALE = 1.0,
    parameter real OFFSET_V = 0.0,
    parameter real CUBIC = 0.0,
    parameter real LEAK_S = 500.0e-9,
    parameter real READ_NS = 22.0
);

    logic clk = 1'b0;
    logic ten = 1'b0;
    real vin = 0.0;
    real vcm_in = 0.0;
    real threshold = 0.0;
    real vout;
    logic cmp;

    hokamp_model #(
        .A0(A0), .GBW_HZ(GBW_HZ), .SLEW_VUS(SLEW_VUS), .ACM(ACM), .BETA(BETA),
        .SCALE(SCALE), .OFFSET_V(OFFSET_V), .CUBIC(CUBIC), .LEAK_S(LEAK_S)
    ) dut (
        .clk(clk), .ten(ten), .vin(vin), .vcm_in(vcm_in), .threshold(threshold),
        .vout(vout), .cmp(cmp)
    );

    string stimulus_path, result_path;
    integer stimulus, result, fields, count;
    integer ten_in;
    real rise, fall, level, common, limit, reading;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("result=%s", result_path))
            $fatal(1, "+stimulus= and +result= are both needed");
        stimulus = $fopen(stimulus_path, "r");
        result = $fopen(result_path, "w");
        if (stimulus == 0 || result == 0)
            $fatal(1, "cannot open %s or %s", stimulus_path, result_path);

        count = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f %f %f %f %f %d\n", rise, fall, level, common, limit, ten_in);
            if (fields != 6)
                $fatal(1, "line %0d of %s has %0d fields, not 6", count + 1, stimulus_path, fields);
            if (rise < $realtime || fall - rise <= READ_NS)
                $fatal(1, "hold %0d from %f to %f ns is out of order or shorter than %f ns",
                       count, rise, fall, READ_NS);

            // inputs change during sampling, well before the edge that takes them
            vin = level;
            vcm_in = common;
            threshold = limit;
            ten = ten_in[0];
            #(rise - $realtime) clk = 1'b1;

            // the model updates its output at this instant too, so the reading waits for it
            #(READ_NS);
            #0 reading = vout;
            #(fall - $realtime) clk = 1'b0;
            #(0.001) $fdisplay(result, "%0d %.9e %0d", count, reading, cmp);
            count = count + 1;
        end
        $fclose(result);
        $display("holds = %0d", count);
        $finish;
    end

endmodule
