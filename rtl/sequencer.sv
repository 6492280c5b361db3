module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic cmp,
    output logic ten,
    output logic in_negative,
    output logic th_negative,
    output logic th_upper,
    output logic sout,
    output logic frame,
    output logic done
);

    // each state is named after the reading that its rising edge takes. An input set at edge k
    // is sampled in the low phase after it, held from edge k+1 and compared by the latch at the
    // falling edge that ends that hold, so its cmp is taken at edge k+2. The window sign therefore
    // follows the held step, one edge behind the input select.
    typedef enum logic [3:0] {
        IDLE,
        FILL,
        POS_LOWER,
        POS_UPPER,
        NEG_LOWER,
        NEG_UPPER,
        SHIFT_LOW,
        FINISHED
    } state_t;

    state_t state;
    logic pos_lower_ok, pos_upper_ok, neg_lower_ok;
    logic pass_positive;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            ten <= 1'b0;
            in_negative <= 1'b0;
            th_negative <= 1'b0;
            th_upper <= 1'b0;
            sout <= 1'b0;
            frame <= 1'b0;
            done <= 1'b0;
            pos_lower_ok <= 1'b0;
            pos_upper_ok <= 1'b0;
            neg_lower_ok <= 1'b0;
            pass_positive <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    done <= 1'b0;
                    if (start) begin
                        ten <= 1'b1;
                        in_negative <= 1'b0;
                        th_negative <= 1'b0;
                        th_upper <= 1'b0;
                        state <= FILL;
                    end
                end

                // the hold that ends now took its sample before the step
                FILL: state <= POS_LOWER;

                // +FS against FS - 40 mV: the latch must go high
                POS_LOWER: begin
                    pos_lower_ok <= cmp;
                    in_negative <= 1'b1;
                    th_upper <= 1'b1;
                    state <= POS_UPPER;
                end

                // +FS against FS + 40 mV: the latch must stay low
                POS_UPPER: begin
                    pos_upper_ok <= !cmp;
                    th_negative <= 1'b1;
                    th_upper <= 1'b0;
                    state <= NEG_LOWER;
                end

                // -FS against -(FS - 40 mV): the latch must stay low
                NEG_LOWER: begin
                    neg_lower_ok <= !cmp;
                    th_upper <= 1'b1;
                    state <= NEG_UPPER;
                end

                // -FS against -(FS + 40 mV): the latch must go high, then the word goes out msb first
                NEG_UPPER: begin
                    pass_positive <= pos_lower_ok & pos_upper_ok;
                    sout <= neg_lower_ok & cmp;
                    frame <= 1'b1;
                    ten <= 1'b0;
                    in_negative <= 1'b0;
                    th_negative <= 1'b0;
                    th_upper <= 1'b0;
                    state <= SHIFT_LOW;
                end

                SHIFT_LOW: begin
                    sout <= pass_positive;
                    state <= FINISHED;
                end

                FINISHED: begin
                    sout <= 1'b0;
                    frame <= 1'b0;
                    done <= 1'b1;
                    if (!start) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
