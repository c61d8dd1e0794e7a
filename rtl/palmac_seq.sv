`timescale 1ns / 1ns

module palmac_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [5:0] window,
    output logic       cmp_en,
    output logic       rst_int,
    output logic       fire,
    output logic [5:0] count
);

    logic armed;
    logic fired;
    logic timeout;

    // dec counts only when this cycle's strobe was enabled
    assign fired   = cmp_en && dec;
    assign timeout = (window != 6'd0) && (count >= window);

    // rst_n holds the integrator in reset and the comparator off; the first
    // edge after release clears Cf once more, so the input sampled in that
    // cycle is the first one counted
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed   <= 1'b0;
            cmp_en  <= 1'b0;
            rst_int <= 1'b1;
            fire    <= 1'b0;
            count   <= 6'd0;
        end else if (!armed) begin
            armed   <= 1'b1;
            cmp_en  <= 1'b1;
            rst_int <= 1'b1;
            fire    <= 1'b0;
            count   <= 6'd1;
        end else begin
            fire <= fired;
            if (fired || timeout) begin
                rst_int <= 1'b1;
                count   <= 6'd1;
            end else begin
                rst_int <= 1'b0;
                if (count != 6'd63)
                    count <= count + 6'd1;
            end
        end
    end

endmodule
