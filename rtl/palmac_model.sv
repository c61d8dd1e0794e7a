`timescale 1ns / 1ps

module palmac_model #(
    parameter real GAIN_ERROR  = 0.0,     // fraction: +0.01 is 1 % more than sum(w v)/7
    parameter real OFFSET      = 0.0,     // V added to the held output each cycle (injected charge)
    parameter real HOLD_CHARGE = 0.0,     // V added beyond OFFSET when Cf was not cleared in phase 1
    parameter real TAU         = 1.0e-9,  // s, time constant of the transfer in phase 2
    parameter real LEAK        = 0.0,     // fraction of the held output lost each cycle
    parameter real OTA_OFFSET  = 0.0,     // V at the output each cycle, with the chop state's sign
    parameter real FIRST_SHARE = 1.0,     // share of OTA_OFFSET in a transfer onto a cleared Cf
    parameter real COMP_OFFSET = 0.0      // V at the comparator's input
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [5:0]        window,
    input  logic signed [2:0] weight [0:7],   // -3 to +3
    input  real               in [0:7],       // differential inputs, V
    input  real               threshold,      // differential threshold, V
    output real               out,            // held differential output, V
    output logic              dec,
    output logic              cmp_en,
    output logic              rst_int,
    output logic              fire,
    output logic [5:0]        count,
    output logic              floor_violation // the running sum went below -1.03 V since the last clear
);

    // strobe and seqclk after clk rises, and phase 2 after clk falls, as the
    // clock generator places them at tt
    localparam real STROBE_NS = 9.0;
    localparam real SEQCLK_NS = 10.0;
    localparam real PHASE2_NS = 2.0;
    localparam real FLOOR     = -1.03;

    real gain_error  = GAIN_ERROR;
    real offset      = OFFSET;
    real hold_charge = HOLD_CHARGE;
    real tau         = TAU;
    real leak        = LEAK;
    real ota_offset  = OTA_OFFSET;
    real first_share = FIRST_SHARE;
    real comp_offset = COMP_OFFSET;

    real ideal;
    real held;
    real phase2_start;
    real settled;
    logic chop;
    logic cleared;
    logic seqclk;
    logic warned;

    initial begin
        void'($value$plusargs("gain_error=%f", gain_error));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("hold_charge=%f", hold_charge));
        void'($value$plusargs("tau=%f", tau));
        void'($value$plusargs("leak=%f", leak));
        void'($value$plusargs("ota_offset=%f", ota_offset));
        void'($value$plusargs("first_share=%f", first_share));
        void'($value$plusargs("comp_offset=%f", comp_offset));
        if (tau <= 0.0) begin
            $display("palmac_model: error: tau must be positive, not %g", tau);
            $finish;
        end
        out = 0.0;
        held = 0.0;
        ideal = 0.0;
        phase2_start = 0.0;
        dec = 1'b0;
        chop = 1'b0;
        cleared = 1'b0;
        warned = 1'b0;
        floor_violation = 1'b0;
    end

    // sequencer clock
    always @(clk) seqclk <= #(SEQCLK_NS) clk;

    palmac_seq sequencer (
        .clk     (seqclk),
        .rst_n   (rst_n),
        .dec     (dec),
        .window  (window),
        .cmp_en  (cmp_en),
        .rst_int (rst_int),
        .fire    (fire),
        .count   (count)
    );

    always @(negedge rst_n) chop = 1'b0;

    // chop toggles at seqclk, before the reset window, so that a reset and
    // the transfer after it share a chop state
    always @(posedge seqclk) chop = rst_n ? !chop : 1'b0;

    // end of phase 1: the reset window has cleared Cf, and the bottom plates
    // hold this cycle's inputs
    always @(negedge clk) begin
        cleared = rst_int;
        if (rst_int) begin
            held = 0.0;
            floor_violation = 1'b0;
        end
        ideal = 0.0;
        for (int i = 0; i < 8; i++)
            ideal += weight[i] * in[i];
        ideal /= 7.0;
        phase2_start = $realtime + PHASE2_NS;
    end

    // end of phase 2: the share of the transfer still left on the top plates
    // is cleared with them in phase 1, so it never reaches Cf
    always @(posedge clk) begin
        settled = 1.0 - $exp(-($realtime - phase2_start) * 1.0e-9 / tau);
        if (settled < 0.0)
            settled = 0.0;
        // a reset in this cycle's chop state leaves x at the offset, so the
        // transfer after it carries no chop flip, and it clears the charge
        // that the chop edge and the comparator's plates leave in phase 1
        held = (1.0 - leak) * held + (1.0 + gain_error) * settled * ideal + offset
               + (cleared ? 0.0 : hold_charge)
               + (chop ? 1.0 : -1.0) * ota_offset * (cleared ? first_share : 1.0);
        out = held;
        if (held < FLOOR) begin
            floor_violation = 1'b1;
            if (!warned) begin
                $display("palmac_model: warning: running sum %.4f V below %.2f V at %.1f ns, where the outputs clip",
                         held, FLOOR, $realtime);
                warned = 1'b1;
            end
        end
        #(STROBE_NS);
        if (cmp_en)
            dec = out > threshold + comp_offset;
    end

endmodule
