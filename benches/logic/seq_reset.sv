`timescale 1ns / 1ps

module seq_reset;

    localparam int OUTPUTS = 7;
    localparam int RELEASED_CYCLES = 24;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic cmp = 1'bx;
    logic ten, in_negative, th_negative, th_upper, sout, frame, done;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cmp(cmp), .ten(ten), .in_negative(in_negative),
        .th_negative(th_negative), .th_upper(th_upper), .sout(sout), .frame(frame), .done(done)
    );

    // one flag per output, set once it has been seen as x or z
    logic [OUTPUTS-1:0] asserted_unknown = '0;
    logic [OUTPUTS-1:0] released_unknown = '0;

    function automatic logic [OUTPUTS-1:0] unknown_now();
        return {$isunknown(ten), $isunknown(in_negative), $isunknown(th_negative),
                $isunknown(th_upper), $isunknown(sout), $isunknown(frame), $isunknown(done)};
    endfunction

    // fixed-seed pattern for the latch output
    logic [15:0] lfsr = 16'hace1;

    logic finished = 1'b0;

    initial begin
        int count;

        // asserted with every input unknown and no clock edge
        #10 rst_n = 1'b0;
        #10 asserted_unknown = asserted_unknown | unknown_now();

        // asserted with the clock running and start and cmp unknown
        repeat (4) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
            asserted_unknown = asserted_unknown | unknown_now();
        end

        // released in the low phase with the clock running, then one sequence with cmp toggling
        start = 1'b0;
        cmp = 1'b0;
        #12 rst_n = 1'b1;
        for (int cycle = 0; cycle < RELEASED_CYCLES; cycle++) begin
            #13 clk = 1'b1;
            #12 released_unknown = released_unknown | unknown_now();
            if (done === 1'b1) finished = 1'b1;
            #13 clk = 1'b0;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            cmp = lfsr[0];
            start = (cycle >= 2 && cycle < 16);
            released_unknown = released_unknown | unknown_now();
            #12;
        end

        count = $countones(asserted_unknown) + $countones(released_unknown);
        $display("unknown after assertion %b, after release %b, in the order %0s", asserted_unknown,
                 released_unknown, "ten in_negative th_negative th_upper sout frame done");
        $display("sequence after release: %0s", finished ? "reached done" : "did not reach done");
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
