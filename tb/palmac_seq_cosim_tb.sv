`timescale 1ns / 1ns

module palmac_seq_cosim_tb;

    logic [0:8] din;
    logic [0:8] dout;
    int failures = 0;

    palmac_seq_cosim shim (.din(din), .dout(dout));

    function automatic int count_of();
        return {dout[8], dout[7], dout[6], dout[5], dout[4], dout[3]};
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t %s", $time, what);
        end
    endtask

    // seqclk rising through the input bridge's unknown band, which here
    // straddles a tick of the shim
    task automatic rise_through_unknown();
        din[0] = 1'bx;
        #1 din[0] = 1'b1;
        #1;
    endtask

    initial begin
        // window 0, so no timeout; one clock in reset
        din = '0;
        #1 din[0] = 1'b1;
        #1 din[0] = 1'b0;
        #1 din[1] = 1'b1;
        #1;

        rise_through_unknown();
        check(dout[0] === 1'b1, "cmp_en after the first edge after release");
        check(dout[2] === 1'b0, "fire after the first edge after release");
        check(count_of() == 1, "count after the first edge after release");

        din[0] = 1'b0;
        #1 din[2] = 1'b1;
        #1;
        rise_through_unknown();
        check(dout[2] === 1'b1, "fire after a decision above the threshold");
        check(dout[1] === 1'b1, "rst_int after a decision above the threshold");
        check(count_of() == 1, "count after a firing");

        $display("cosim failures = %0d", failures);
        $finish;
    end

endmodule
