`timescale 1ns/1ps

// Threshold scans of the model with its input noise on
module model_scurve_tb;

    real        in = 0.0;
    real        vth = 0.0;
    logic       trim_en = 1'b1;
    logic       sgn = 1'b0;
    logic [4:0] mag = 5'd0;
    logic       half = 1'b0;
    wire        trig;
    wire        cmp;

    lipcom_model dut (.in, .vth, .trim_en, .sgn, .mag, .half, .trig, .cmp);

    string jobs_path;
    string results_path;
    real   settle_ns;

    // Pulse of in to level, placed inside one noise interval
    // The pulse sees exactly one noise sample, so the trigger probability follows the
    // Gaussian of one sample rather than the maximum of several. It starts from the model's own
    // noise update, since the delays of that loop are rounded to the time precision.
    task automatic pulse(input real level, input real after);
        @(dut.noise_v);
        #(0.25 * dut.noise_interval_ns);
        in = level;
        #(0.5 * dut.noise_interval_ns);
        in = after;
        #(settle_ns);
    endtask

    initial begin
        int    jobs;
        int    results;
        string edge_name;
        real   level;
        real   rest;
        real   band;
        real   first;
        real   step;
        int    points;
        int    pulses;
        int    hits;
        logic  triggered;

        if (!$value$plusargs("jobs=%s", jobs_path) || !$value$plusargs("results=%s", results_path)
            || !$value$plusargs("settle_ns=%f", settle_ns)) begin
            $display("model_scurve_tb: needs +jobs, +results and +settle_ns");
            $fatal(1);
        end
        jobs = $fopen(jobs_path, "r");
        results = $fopen(results_path, "w");
        if (jobs == 0 || results == 0) begin
            $display("model_scurve_tb: cannot open %s or %s", jobs_path, results_path);
            $fatal(1);
        end

        wait (dut.loaded);
        if (dut.noise_mv <= 0.0 || dut.noise_interval_ns <= 0.0) begin
            $display("model_scurve_tb: the model has no input noise to scan");
            $fatal(1);
        end
        #10 trim_en = 1'b0;
        #(dut.stretch_ns + 10.0);

        // edge, pulse level, rest and band levels against vth, first vth, vth step, points, pulses
        while ($fscanf(jobs, "%s %f %f %f %f %f %d %d", edge_name, level, rest, band, first, step, points, pulses) == 8) begin
            triggered = (edge_name == "up");
            if (edge_name != "up" && edge_name != "down") begin
                $display("model_scurve_tb: unknown edge %s", edge_name);
                $fatal(1);
            end
            for (int point = 0; point < points; point++) begin
                vth = first + point * step;
                hits = 0;
                for (int i = 0; i < pulses; i++) begin
                    // rest outside the band, so every pulse starts from the same state
                    in = vth + rest;
                    #(settle_ns);
                    if (trig !== triggered) begin
                        $display("model_scurve_tb: trig is %b at rest, vth = %.6f V", trig, vth);
                        $fatal(1);
                    end

                    // the state is held inside the band while the output settles
                    pulse(level, vth + band);
                    if (trig !== triggered)
                        hits++;
                end
                $fdisplay(results, "%s %.7f %0d %0d", edge_name, vth, hits, pulses);
            end
        end
        $fclose(results);
        $finish;
    end

endmodule
