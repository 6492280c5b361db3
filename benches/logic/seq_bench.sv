`timescale 1ns / 1ps

module seq_trial #(
    parameter NAME = "nominal",
    parameter real SCALE = 1.0,
    parameter real OFFSET_V = 0.0,
    parameter logic [1:0] EXPECTED = 2'd3
) (
    input logic clk,
    input logic rst_n,
    input logic start,
    input logic check,
    output int failures
);

    localparam real FULL_SCALE = 0.4;
    localparam real LOWER = 0.36;
    localparam real UPPER = 0.44;

    logic ten, in_negative, th_negative, th_upper, sout, frame, done, cmp;
    real vin, threshold, vout;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .ten(ten), .in_negative(in_negative),
        .th_negative(th_negative), .th_upper(th_upper), .sout(sout), .frame(frame), .done(done)
    );

    hokamp_model #(.SCALE(SCALE), .OFFSET_V(OFFSET_V)) model (
        .clk(clk), .ten(ten), .vin(vin), .vcm_in(0.0), .threshold(threshold), .vout(vout),
        .cmp(cmp)
    );

    // selects reach the hold a quarter period after the rising edge, as in the analog bench, so
    // the input never moves at the edge where the sample is taken
    logic negative_late, th_negative_late, th_upper_late;
    assign #12.5 negative_late = in_negative;
    assign #12.5 th_negative_late = th_negative;
    assign #12.5 th_upper_late = th_upper;

    assign vin = negative_late ? -FULL_SCALE : FULL_SCALE;
    assign threshold = (th_negative_late ? -1.0 : 1.0) * (th_upper_late ? UPPER : LOWER);

    // held levels that the latch compares, for the log. The model resets vout with the falling
    // edge, so each is read 100 ps before it.
    logic sampled_negative;
    real held_positive, held_negative;

    always @(posedge clk) begin
        sampled_negative = negative_late;
        #24.9;
        if (ten) begin
            if (sampled_negative) held_negative = vout;
            else held_positive = vout;
        end
    end

    // observations of one run, taken in the middle of each cycle
    logic [1:0] word;
    int frame_cycles, run;
    logic frame_ended, done_after_frame, done_early, stray_sout, ten_after_done;

    initial begin
        failures = 0;
        run = 0;
    end

    always @(negedge clk) begin
        if (check) begin
            int errors;
            errors = (word !== EXPECTED) + (frame_cycles != 2) + !done_after_frame + done_early
                     + stray_sout + ten_after_done;
            $display({"%0s run %0d: held %+.4f and %+.4f V, pass word %0d (expected %0d), ",
                      "%0d frame cycles, done %0s, sout %0s, ten %0s: %0d failures"},
                     NAME, run, held_positive, held_negative, word, EXPECTED, frame_cycles,
                     done_after_frame && !done_early ? "after the frame" : "out of place",
                     stray_sout ? "high outside the frame" : "framed",
                     ten_after_done ? "high after done" : "released", errors);
            failures = failures + errors;
            run = run + 1;
        end

        if (check || !start) begin
            word = 2'bxx;
            frame_cycles = 0;
            frame_ended = 1'b0;
            done_after_frame = 1'b0;
            done_early = 1'b0;
            stray_sout = 1'b0;
            ten_after_done = 1'b0;
        end else begin
            if (frame === 1'b1) begin
                word = {word[0], sout};
                frame_cycles = frame_cycles + 1;
            end else if (frame !== 1'b0 || sout !== 1'b0) begin
                stray_sout = 1'b1;
            end
            if (frame_cycles > 0 && frame === 1'b0 && !frame_ended) begin
                frame_ended = 1'b1;
                done_after_frame = (done === 1'b1);
            end
            if (!frame_ended && done !== 1'b0) done_early = 1'b1;
            if (done === 1'b1 && ten !== 1'b0) ten_after_done = 1'b1;
        end
    end

endmodule

module seq_bench;

    localparam int RUNS = 2;
    localparam int RUN_CYCLES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic check = 1'b0;

    // 20 MHz, low samples and high holds
    always #25 clk = !clk;

    // pass word of each model: msb for the negative step, lsb for the positive one
    int failures [9];
    seq_trial #(.NAME("nominal"), .EXPECTED(2'd3))
        nominal (clk, rst_n, start, check, failures[0]);
    seq_trial #(.NAME("gain_2"), .SCALE(2.0), .EXPECTED(2'd0))
        gain_2 (clk, rst_n, start, check, failures[1]);
    seq_trial #(.NAME("offset_60mv"), .OFFSET_V(0.06), .EXPECTED(2'd0))
        offset_60mv (clk, rst_n, start, check, failures[2]);
    seq_trial #(.NAME("offset_minus_60mv"), .OFFSET_V(-0.06), .EXPECTED(2'd0))
        offset_minus_60mv (clk, rst_n, start, check, failures[3]);
    seq_trial #(.NAME("gain_inside"), .SCALE(1.08), .EXPECTED(2'd3))
        gain_inside (clk, rst_n, start, check, failures[4]);
    seq_trial #(.NAME("gain_outside"), .SCALE(1.12), .EXPECTED(2'd0))
        gain_outside (clk, rst_n, start, check, failures[5]);
    seq_trial #(.NAME("gain_low"), .SCALE(0.85), .EXPECTED(2'd0))
        gain_low (clk, rst_n, start, check, failures[6]);
    seq_trial #(.NAME("positive_only"), .SCALE(0.9), .OFFSET_V(0.05), .EXPECTED(2'd1))
        positive_only (clk, rst_n, start, check, failures[7]);
    seq_trial #(.NAME("negative_only"), .SCALE(0.9), .OFFSET_V(-0.05), .EXPECTED(2'd2))
        negative_only (clk, rst_n, start, check, failures[8]);

    // inputs move 1 ns after the falling edge, clear of the trials' observations at that edge
    task automatic next_cycle();
        @(negedge clk);
        #1;
    endtask

    initial begin
        int total;

        repeat (3) next_cycle();
        rst_n = 1'b1;

        // each run holds start until the trials have looked at its word, then drops it
        for (int run = 0; run < RUNS; run++) begin
            repeat (2) next_cycle();
            start = 1'b1;
            repeat (RUN_CYCLES) next_cycle();
            check = 1'b1;
            next_cycle();
            check = 1'b0;
            start = 1'b0;
        end

        next_cycle();
        total = 0;
        foreach (failures[index]) total = total + failures[index];
        $display("failures = %0d", total);
        $finish;
    end

endmodule
