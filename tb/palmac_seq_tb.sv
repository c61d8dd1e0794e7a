`timescale 1ns / 1ps

module palmac_seq_tb;

    localparam int CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec = 1'b0;
    logic [5:0] window = 6'd8;
    logic       cmp_en, rst_int, fire;
    logic [5:0] count;

    palmac_seq dut (.*);

    int failures = 0;
    int checks = 0;
    int seed = 11;

    // column stand-in: integrator in units of the threshold, comparator
    // latch that keeps its last state when no strobe comes
    int sum = 0;
    int threshold = 10;
    int step_value;
    int expected_count = 0;
    bit expected_armed = 0;
    bit strobed;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t %s", $time, what);
        end
    endtask

    // one 100 ns cycle: strobe at 3 ns, seqclk at 10 ns, reset window
    // from 20 ns, integration in the second half
    task automatic cycle(input int input_step, input bit reset_low);
        bit want_fire, want_reset;
        strobed = cmp_en;
        #3;
        if (strobed) dec = (sum > threshold);
        #7;
        if (reset_low) rst_n = 1'b0;
        want_fire  = expected_armed && strobed && (sum > threshold);
        want_reset = !expected_armed || want_fire ||
                     (window != 0 && expected_count >= window);
        clk = 1'b1;
        #1;
        if (!reset_low) begin
            check(fire === want_fire, $sformatf("fire %b, expected %b", fire, want_fire));
            check(rst_int === want_reset, $sformatf("rst_int %b, expected %b", rst_int, want_reset));
            expected_count = want_reset ? 1 : (expected_count == 63 ? 63 : expected_count + 1);
            check(count === 6'(expected_count), $sformatf("count %0d, expected %0d", count, expected_count));
            check(cmp_en === 1'b1, "cmp_en low while armed");
            expected_armed = 1;
        end else begin
            check(rst_int === 1'b1 && cmp_en === 1'b0 && fire === 1'b0,
                  "rst_n low must hold rst_int high and cmp_en low");
            expected_armed = 0;
            expected_count = 0;
        end
        #9;
        if (rst_int) sum = 0;
        #40;
        clk = 1'b0;
        sum += input_step;
        #40;
    endtask

    // outputs known from the first reset on; Icarus 13 gives $isunknown
    // true on some clean concatenations, so the reduction is used instead
    function automatic bit unknown();
        return (^{cmp_en, rst_int, fire, count}) === 1'bx;
    endfunction

    always @(cmp_en, rst_int, fire, count)
        if ($realtime > 0.5 && unknown()) begin
            failures++;
            $display("FAIL %0t unknown output %b %b %b %b", $time, cmp_en, rst_int, fire, count);
        end

    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        check(!unknown(), "outputs unknown in reset");
        check(rst_int === 1'b1 && cmp_en === 1'b0, "reset state");

        // stale decision: dec high before the first strobe must not fire
        dec = 1'b1;
        for (int i = 0; i < 3; i++) cycle(0, 1);
        #5 rst_n = 1'b1;
        for (int i = 0; i < 3; i++) cycle(0, 0);

        // consecutive firings, then a timeout right after a firing
        for (int i = 0; i < 6; i++) cycle(12, 0);
        window = 3;
        for (int i = 0; i < 8; i++) cycle(i == 0 ? 12 : 1, 0);

        // reset in the middle of an accumulation
        window = 0;
        for (int i = 0; i < 4; i++) cycle(3, 0);
        cycle(0, 1);
        cycle(0, 1);
        #5 rst_n = 1'b1;
        for (int i = 0; i < 6; i++) cycle(2, 0);

        // random sums and windows
        for (int i = 0; i < CYCLES; i++) begin
            if (i % 50 == 0) window = 6'($urandom(seed) % 12);
            step_value = int'($urandom(seed) % 9) - 3;
            cycle(step_value, 0);
        end

        $display("seq failures = %0d", failures);
        $display("seq checks = %0d", checks);
        $finish;
    end

endmodule
