module sequencer_cosim (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

    // d_cosim feeds and reads each vector msb first, so the bridge lists in the deck follow
    // these bit orders
    sequencer core (
        .clk(pins_in[3]),
        .rst_n(pins_in[2]),
        .start(pins_in[1]),
        .cmp(pins_in[0]),
        .ten(pins_out[6]),
        .in_negative(pins_out[5]),
        .th_negative(pins_out[4]),
        .th_upper(pins_out[3]),
        .sout(pins_out[2]),
        .frame(pins_out[1]),
        .done(pins_out[0])
    );

endmodule
