`timescale 1ns/1ps

// Static trip points of the model by input staircases, noise off
module model_trips_tb;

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
    real   step_v;
    real   settle_ns;

    // One step of in, then the settled output
    task automatic stair(input real level, output logic out);
        in = level;
        #(settle_ns);
        out = trig;
    endtask

    initial begin
        int   jobs;
        int   results;
        int   word_sgn;
        int   word_mag;
        int   word_half;
        real  low;
        real  high;
        real  level;
        real  up;
        real  down;
        logic out;

        if (!$value$plusargs("jobs=%s", jobs_path) || !$value$plusargs("results=%s", results_path)
            || !$value$plusargs("step_v=%f", step_v) || !$value$plusargs("settle_ns=%f", settle_ns)) begin
            $display("model_trips_tb: needs +jobs, +results, +step_v and +settle_ns");
            $fatal(1);
        end
        jobs = $fopen(jobs_path, "r");
        results = $fopen(results_path, "w");
        if (jobs == 0 || results == 0) begin
            $display("model_trips_tb: cannot open %s or %s", jobs_path, results_path);
            $fatal(1);
        end

        // trig stays masked for the stretch after trim_en falls
        wait (dut.loaded);
        #10 trim_en = 1'b0;
        #(dut.stretch_ns + 10.0);

        while ($fscanf(jobs, "%f %d %d %d %f %f", vth, word_sgn, word_mag, word_half, low, high) == 6) begin
            sgn  = word_sgn[0];
            mag  = word_mag[4:0];
            half = word_half[0];
            stair(low, out);
            if (out !== 1'b1) begin
                $display("model_trips_tb: trig is not high at in = %.6f V, vth = %.6f V", low, vth);
                $fatal(1);
            end

            // up: the first level at which trig has fallen, less half a step
            up = 0.0;
            for (level = low + step_v; level <= high; level += step_v) begin
                stair(level, out);
                if (out === 1'b0) begin
                    up = level - step_v / 2;
                    break;
                end
            end

            // down from the top of the staircase
            down = 0.0;
            stair(high, out);
            for (level = high - step_v; level >= low; level -= step_v) begin
                stair(level, out);
                if (out === 1'b1) begin
                    down = level + step_v / 2;
                    break;
                end
            end

            if (up == 0.0 || down == 0.0) begin
                $display("model_trips_tb: no trip point between %.6f and %.6f V at vth = %.6f V", low, high, vth);
                $fatal(1);
            end
            $fdisplay(results, "%.7f %.7f", up, down);
        end
        $fclose(results);
        $finish;
    end

endmodule
