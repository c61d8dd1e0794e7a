`timescale 1ns / 1ps

module palmac_model_tb;

    localparam int RANDOM_CYCLES = 1200;
    localparam real FLOOR = -1.03;
    localparam real TOLERANCE = 1.0e-9;
    localparam int PRINTED = 20;

    logic              clk = 1'b0;
    logic              rst_n = 1'b1;
    logic [5:0]        window = 6'd0;
    logic signed [2:0] weight [0:7];
    real               in [0:7];
    real               threshold = 0.4;
    real               out;
    logic              dec, cmp_en, rst_int, fire, floor_violation;
    logic [5:0]        count;

    palmac_model dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .window          (window),
        .weight          (weight),
        .in              (in),
        .threshold       (threshold),
        .out             (out),
        .dec             (dec),
        .cmp_en          (cmp_en),
        .rst_int         (rst_int),
        .fire            (fire),
        .count           (count),
        .floor_violation (floor_violation)
    );

    int failures = 0;
    int checks = 0;
    int seed = 20261224;
    bit started = 0;

    // reference column with ideal parameters
    real held = 0.0;
    real held_out = 0.0;
    real pending = 0.0;
    bit  floor_seen = 0;
    bit  want_dec = 0;
    bit  want_cmp_en, want_rst_int, want_fire, armed;
    int  want_count;

    // stimulus of the next clk-low half, applied at change_ns after clk rises
    logic signed [2:0] next_weight [0:7];
    real               next_in [0:7];
    real               next_threshold = 0.4;
    logic [5:0]        next_window = 6'd0;
    bit                next_rst_n = 1;
    real               change_ns = 70.0;
    real               reset_fall_ns = -1.0;

    // what the runs went through
    int fires_seen = 0;
    int timeouts_seen = 0;
    int resets_seen = 0;
    int floors_seen = 0;

    real t0 = 0.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0t %s", $time, what);
        end
    endtask

    function automatic bit unknown();
        return (^{dec, cmp_en, rst_int, fire, count, floor_violation}) === 1'bx;
    endfunction

    function automatic bit near(input real a, input real b);
        return a == a && (a - b <= TOLERANCE) && (b - a <= TOLERANCE);
    endfunction

    // rst_n acts at once
    function automatic void reset_reference();
        armed = 0;
        want_cmp_en = 0;
        want_rst_int = 1;
        want_fire = 0;
        want_count = 0;
    endfunction

    function automatic real dot();
        real sum = 0.0;
        for (int i = 0; i < 8; i++)
            sum += weight[i] * in[i];
        return sum / 7.0;
    endfunction

    task automatic wait_until(input real t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    task automatic check_outputs(input string where);
        check(!unknown(), $sformatf("%s: unknown output", where));
        check(near(out, held_out), $sformatf("%s: out %.6f V, expected %.6f V", where, out, held_out));
        check(floor_violation === floor_seen,
              $sformatf("%s: floor_violation %b, expected %b (sum %.6f V)", where, floor_violation, floor_seen, held));
        check(dec === want_dec, $sformatf("%s: dec %b, expected %b", where, dec, want_dec));
        check(cmp_en === want_cmp_en, $sformatf("%s: cmp_en %b, expected %b", where, cmp_en, want_cmp_en));
        check(rst_int === want_rst_int, $sformatf("%s: rst_int %b, expected %b", where, rst_int, want_rst_int));
        check(fire === want_fire, $sformatf("%s: fire %b, expected %b", where, fire, want_fire));
        check(count === 6'(want_count), $sformatf("%s: count %0d, expected %0d", where, count, want_count));
    endtask

    task automatic drop_reset(input string where);
        rst_n = 1'b0;
        reset_reference();
        resets_seen++;
        #1 check_outputs(where);
    endtask

    // one 100 ns cycle from clk rising: the transfer of the last phase 2
    // lands on Cf, the strobe decides at 9 ns, seqclk acts at 10 ns, the reset
    // window clears Cf before clk falls, and the inputs of the next cycle
    // arrive while clk is low
    task automatic cycle();
        bit cleared;

        t0 = t0 + 100.0;
        wait_until(t0);
        clk = 1'b1;
        held = held + pending;
        held_out = held;
        if (held < FLOOR) begin
            if (!floor_seen) floors_seen++;
            floor_seen = 1;
        end
        #1 check_outputs("after clk rises");

        wait_until(t0 + 9.5);
        if (want_cmp_en)
            want_dec = held > threshold;
        check(dec === want_dec, $sformatf("after the strobe: dec %b, expected %b, sum %.6f V against %.3f V",
                                          dec, want_dec, held, threshold));

        wait_until(t0 + 11.0);
        if (rst_n) begin
            if (!armed) begin
                armed = 1;
                want_cmp_en = 1;
                want_rst_int = 1;
                want_fire = 0;
                want_count = 1;
            end else begin
                want_fire = want_cmp_en && want_dec;
                cleared = want_fire || (window != 0 && want_count >= window);
                if (want_fire) fires_seen++;
                else if (cleared) timeouts_seen++;
                want_rst_int = cleared;
                want_count = cleared ? 1 : (want_count == 63 ? 63 : want_count + 1);
            end
        end
        check_outputs("after seqclk");

        if (reset_fall_ns >= 0.0) begin
            wait_until(t0 + reset_fall_ns);
            drop_reset("rst_n falling while clk is high");
            reset_fall_ns = -1.0;
        end

        wait_until(t0 + 50.0);
        clk = 1'b0;
        #1;
        if (want_rst_int) begin
            held = 0.0;
            floor_seen = 0;
        end
        pending = dot();
        check_outputs("after clk falls");

        wait_until(t0 + change_ns);
        for (int i = 0; i < 8; i++) begin
            weight[i] = next_weight[i];
            in[i] = next_in[i];
        end
        threshold = next_threshold;
        window = next_window;
        if (next_rst_n != rst_n) begin
            if (next_rst_n) begin
                rst_n = 1'b1;
                #1 check_outputs("rst_n rising");
            end else begin
                drop_reset("rst_n falling while clk is low");
            end
        end
    endtask

    task automatic set_all(input int w, input real v);
        for (int i = 0; i < 8; i++) begin
            next_weight[i] = 3'(w);
            next_in[i] = v;
        end
    endtask

    task automatic set_one(input int w, input real v);
        set_all(0, 0.0);
        next_weight[0] = 3'(w);
        next_in[0] = v;
    endtask

    // a spread of arrival times across the allowed window, 5 ns after clk
    // falls until clk rises
    function automatic real spread();
        return 55.0 + ($unsigned($random(seed)) % 4400) / 100.0;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    always @(dec, cmp_en, rst_int, fire, count, floor_violation)
        if (started && unknown()) begin
            failures++;
            $display("FAIL %0t unknown output %b %b %b %b %b %b", $time, dec, cmp_en, rst_int, fire, count,
                     floor_violation);
        end

    // the co-simulation wrapper at power-up: every input bit low from time
    // zero, rst_n among them, and no seqclk edge
    logic [0:8] shim_in = '0;
    logic [0:8] shim_out;

    palmac_seq_cosim shim (.din(shim_in), .dout(shim_out));

    task automatic check_shim(input string when);
        check((^shim_out) !== 1'bx, $sformatf("wrapper with rst_n low from time zero, %s: unknown output %b", when,
                                               shim_out));
        check(shim_out === 9'b010000000, $sformatf("wrapper with rst_n low from time zero, %s: %b, expected reset values",
                                                    when, shim_out));
    endtask

    initial begin
        #1 check_shim("1 ns");
        #49 check_shim("50 ns");
    end

    initial begin
        int fires_before;
        int timeouts_before;

        for (int i = 0; i < 8; i++) begin
            weight[i] = 3'sd0;
            in[i] = 0.0;
        end
        set_all(0, 0.0);
        reset_reference();

        #1 rst_n = 1'b0;
        #1 started = 1;
        check_outputs("in reset");

        // release from reset with the inputs moving
        next_rst_n = 0;
        for (int i = 0; i < 3; i++) cycle();
        next_rst_n = 1;
        change_ns = spread();
        cycle();
        next_threshold = 0.2;
        set_all(1, 0.3);
        for (int i = 0; i < 2; i++) cycle();

        // consecutive firings: 0.343 V a cycle against 0.2 V
        fires_before = fires_seen;
        for (int i = 0; i < 6; i++) begin
            change_ns = spread();
            cycle();
        end
        check(fires_seen - fires_before >= 4, "consecutive firings: too few firings");

        // a timeout right after a firing
        next_window = 6'd3;
        set_one(1, 0.05);
        timeouts_before = timeouts_seen;
        for (int i = 0; i < 11; i++) begin
            change_ns = spread();
            cycle();
        end
        check(timeouts_seen - timeouts_before >= 2, "timeout after a firing: too few timeouts");

        // rst_n in the middle of an accumulation, with clk high and low
        next_window = 6'd0;
        next_threshold = 0.8;
        set_one(1, 0.3);
        for (int i = 0; i < 4; i++) cycle();
        reset_fall_ns = 30.0;
        next_rst_n = 0;
        cycle();
        cycle();
        next_rst_n = 1;
        cycle();
        for (int i = 0; i < 5; i++) cycle();
        next_rst_n = 0;
        change_ns = 96.0;
        cycle();
        next_rst_n = 1;
        change_ns = 60.0;
        cycle();
        for (int i = 0; i < 3; i++) cycle();

        // a firing, then rst_n before the next strobe: the stale decision
        // must not fire after the release
        next_threshold = 0.2;
        set_all(1, 0.3);
        cycle();
        cycle();
        next_rst_n = 0;
        cycle();
        cycle();
        next_rst_n = 1;
        set_all(0, 0.0);
        cycle();
        for (int i = 0; i < 3; i++) cycle();

        // running sum down to the floor and back; rst_n clears Cf first
        next_threshold = 0.8;
        next_rst_n = 0;
        cycle();
        next_rst_n = 1;
        cycle();
        set_all(-3, 0.3);
        cycle();
        set_one(-1, 0.01);
        cycle();
        set_one(-1, 0.001);
        cycle();
        set_all(3, 0.3);
        cycle();
        check(held == FLOOR, $sformatf("floor: the sum is %.17f V, not -1.03 V", held));
        check(floor_violation === 1'b0, "floor: floor_violation high at -1.03 V");
        cycle();
        check(held < FLOOR, $sformatf("floor: the sum is %.6f V, not below -1.03 V", held));
        check(floor_violation === 1'b1, "floor: floor_violation low below -1.03 V");
        cycle();
        check(floor_violation === 1'b1, "floor: floor_violation low on the way back");
        for (int i = 0; i < 3; i++) cycle();
        check(floor_violation === 1'b0, "floor: floor_violation held past a clear");

        // count holds at 63 with no timeout; a window of 63 then times out
        // at once and again 63 cycles later
        set_all(0, 0.0);
        for (int i = 0; i < 70; i++) cycle();
        check(count === 6'd63, $sformatf("count %0d after 70 cycles without a clear", count));
        next_window = 6'd63;
        timeouts_before = timeouts_seen;
        for (int i = 0; i < 66; i++) cycle();
        check(timeouts_seen - timeouts_before == 2,
              $sformatf("window 63: %0d timeouts, expected 2", timeouts_seen - timeouts_before));

        // a sum exactly at the threshold does not fire, and the next step up does
        next_window = 6'd0;
        next_threshold = 0.0;
        for (int i = 0; i < 8; i++)
            next_threshold += 1 * 0.3;
        next_threshold /= 7.0;
        set_all(0, 0.0);
        next_rst_n = 0;
        cycle();
        next_rst_n = 1;
        cycle();
        set_all(1, 0.3);
        cycle();
        set_all(0, 0.0);
        cycle();
        fires_before = fires_seen;
        cycle();
        check(held == threshold, $sformatf("at the threshold: the sum is %.17f V, not %.17f V", held, threshold));
        check(dec === 1'b0, "at the threshold: dec high");
        cycle();
        set_all(1, 0.3);
        for (int i = 0; i < 4; i++) cycle();
        check(fires_seen - fires_before == 1,
              $sformatf("at the threshold: %0d firings, expected 1", fires_seen - fires_before));

        // seeded random run
        fires_before = fires_seen;
        timeouts_before = timeouts_seen;
        for (int k = 0; k < RANDOM_CYCLES; k++) begin
            if (k % 50 == 0) begin
                next_threshold = pick(100, 800) / 1000.0;
                next_window = 6'(pick(0, 3) == 0 ? 0 : pick(1, 16));
            end
            for (int i = 0; i < 8; i++) begin
                next_weight[i] = 3'(pick(-3, 3));
                next_in[i] = pick(-300, 300) / 1000.0;
            end
            if (!rst_n)
                next_rst_n = pick(0, 1);
            else if (pick(0, 99) == 0) begin
                if (pick(0, 1) == 0)
                    reset_fall_ns = pick(12, 48);
                else
                    next_rst_n = 0;
            end
            change_ns = spread();
            cycle();
        end
        next_rst_n = 1;
        for (int i = 0; i < 2; i++) cycle();
        check(fires_seen > fires_before && timeouts_seen > timeouts_before && floors_seen > 0,
              "random run: no firing, timeout or floor violation");

        $display("fires %0d, timeouts %0d, resets %0d, floor violations %0d, checks %0d",
                 fires_seen, timeouts_seen, resets_seen, floors_seen, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
