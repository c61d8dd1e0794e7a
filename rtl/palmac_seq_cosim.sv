`timescale 1ns / 1ns

// d_cosim maps the leftmost bit to the first node of its list, so the
// vectors run 0 to 8 in the order of the nodes. The 1 ns precision sets the
// shim's tick: ngspice may step back a fraction of a nanosecond after an
// event, which with a 1 ps tick is reported as a time reversal. An unknown
// input bit reads as 0: a seqclk edge whose pass through the bridge's
// unknown band straddles a tick would otherwise clock the sequencer twice,
// 0 to x and x to 1, and the output of the first clock is lost.
module palmac_seq_cosim (
    input  logic [0:8] din,
    output logic [0:8] dout
);

    // rst_n starts high and follows its bit from the first time step, so a
    // bit that is low from time zero still gives the sequencer's
    // asynchronous reset the falling edge that it acts on
    logic reset_bit;
    logic rst_n = 1'b1;

    assign reset_bit = (din[1] === 1'b1);
    always_comb rst_n = reset_bit;

    palmac_seq sequencer (
        .clk     (din[0] === 1'b1),
        .rst_n   (rst_n),
        .dec     (din[2] === 1'b1),
        .window  ({din[8], din[7], din[6], din[5], din[4], din[3]}),
        .cmp_en  (dout[0]),
        .rst_int (dout[1]),
        .fire    (dout[2]),
        .count   ({dout[8], dout[7], dout[6], dout[5], dout[4], dout[3]})
    );

endmodule
