`timescale 1ns / 1ps

// Drives palmac_model with a cycle list written by model/model.tcl, on the
// column decks' timing: first clk rise at 100 ns, 100 ns a cycle, high first.
module palmac_model_run;

    localparam real START_NS  = 100.0;
    localparam real PERIOD_NS = 100.0;
    localparam real CHANGE_NS = 45.0;
    localparam real HELD_NS   = 5.0;
    localparam real FIRE_NS   = 40.0;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [5:0]        window = 6'd0;
    logic signed [2:0] weight [0:7];
    real               in [0:7];
    real               threshold = 0.0;
    real               out;
    logic              dec, cmp_en, rst_int, fire, floor_violation;
    logic [5:0]        count;

    palmac_model model (.*);

    // cycle list
    int   cycles;
    int   reset_low [$];
    int   windows [$];
    real  thresholds [$];
    real  leads [$];
    int   weights [$];
    real  inputs [$];

    task automatic load(input string path);
        int file, got, low, size;
        real level, lead, value;
        int w;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("palmac_model_run: error: cannot read %s", path);
            $finish;
        end
        cycles = 0;
        while (!$feof(file)) begin
            got = $fscanf(file, "%d %d %f %f", low, size, level, lead);
            if (got <= 0) break;
            if (got != 4) begin
                $display("palmac_model_run: error: garbled cycle %0d in %s", cycles, path);
                $finish;
            end
            reset_low.push_back(low);
            windows.push_back(size);
            thresholds.push_back(level);
            leads.push_back(lead);
            for (int i = 0; i < 8; i++) begin
                if ($fscanf(file, "%d", w) != 1 || w < -3 || w > 3) begin
                    $display("palmac_model_run: error: garbled weight in cycle %0d of %s", cycles, path);
                    $finish;
                end
                weights.push_back(w);
            end
            for (int i = 0; i < 8; i++) begin
                if ($fscanf(file, "%f", value) != 1) begin
                    $display("palmac_model_run: error: garbled input in cycle %0d of %s", cycles, path);
                    $finish;
                end
                inputs.push_back(value);
            end
            cycles++;
        end
        $fclose(file);
        if (cycles == 0) begin
            $display("palmac_model_run: error: no cycles in %s", path);
            $finish;
        end
    endtask

    function automatic real start(input int k);
        return START_NS + PERIOD_NS * k;
    endfunction

    initial begin
        string path;
        for (int i = 0; i < 8; i++) begin
            weight[i] = 3'sd0;
            in[i] = 0.0;
        end
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("palmac_model_run: error: no +stimulus=FILE");
            $finish;
        end
        load(path);
        threshold = thresholds[0];

        fork
            // clk
            for (int k = 0; k <= cycles; k++) begin
                #(start(k) - $realtime) clk = 1'b1;
                #(PERIOD_NS / 2.0) clk = 1'b0;
            end

            // inputs, weights and controls, each its lead ahead of clk
            for (int k = 0; k < cycles; k++) begin
                #(start(k) - leads[k] - $realtime);
                rst_n = !reset_low[k];
                window = windows[k];
                for (int i = 0; i < 8; i++) begin
                    weight[i] = weights[8 * k + i];
                    in[i] = inputs[8 * k + i];
                end
            end

            // the threshold that judges a cycle's output, ahead of the next strobe
            for (int k = 1; k <= cycles; k++) begin
                #(start(k) - CHANGE_NS - $realtime) threshold = thresholds[k - 1];
            end

            // held output before the strobe, fire after seqclk
            for (int k = 0; k < cycles; k++) begin
                real held;
                #(start(k) + HELD_NS - $realtime) held = out;
                #(FIRE_NS - HELD_NS);
                $display("cycle %0d held %.6f fire %0d floor %0d", k, held, fire, floor_violation);
            end
        join
        $finish;
    end

endmodule
