`timescale 1ns/1ps

// Real-number model of the LIPCOM analog top, for the search's testbench and for long records.
// The comparator trips down at vth + offset + shift - hysteresis and up at the same centre plus
// hysteresis, which is half the distance between the trip points. Shift is the input step table of
// the 64 trim levels, so a trial word with half off lands between its two neighbouring levels. The
// output follows the decision after a delay that falls with the overdrive reached, and a seeded
// Gaussian noise is added to the input (+model_noise_off leaves it out, for static trip points).
// Every figure comes from a parameter file written by the model bench from transistor runs.
module lipcom_model #(
    parameter string PARAMETERS = "build/model/lipcom_model.txt",
    parameter int    SEED       = 1
) (
    input  real        in,
    input  real        vth,
    input  logic       trim_en,
    input  logic       sgn,
    input  logic [4:0] mag,
    input  logic       half,
    output logic       trig,
    output logic       cmp
);

    localparam int MAX_POINTS = 16;
    localparam int LEVELS     = 64;

    // Parameters of the corner
    // Tables against vth and against overdrive, one row each
    localparam int VTH        = 0;
    localparam int OFFSET     = 1;
    localparam int HYSTERESIS = 2;
    localparam int OVERDRIVE  = 3;
    localparam int DELAY_DOWN = 4;
    localparam int DELAY_UP   = 5;

    real curve [6][MAX_POINTS];
    int  vth_points;
    int  overdrive_points;
    real trim_mode_mv;
    real shift_table [LEVELS];
    real trim_delay_ns;
    real noise_mv;
    real noise_interval_ns;
    real stretch_ns;

    string path;
    int    loaded = 0;

    task automatic expect_key(input int file, input string key);
        string found;
        if ($fscanf(file, "%s", found) != 1 || found != key) begin
            $display("lipcom_model: %s: expected %s, found '%s'", path, key, found);
            $fatal(1);
        end
    endtask

    task automatic read_values(input int file, input string key, input int count, input int row);
        real value;
        expect_key(file, key);
        for (int i = 0; i < count; i++)
            if ($fscanf(file, "%f", value) == 1)
                curve[row][i] = value;
            else begin
                $display("lipcom_model: %s: %s has fewer than %0d values", path, key, count);
                $fatal(1);
            end
    endtask

    task automatic read_count(input int file, input string key, output int count);
        expect_key(file, key);
        if ($fscanf(file, "%d", count) != 1 || count < 1 || count > MAX_POINTS) begin
            $display("lipcom_model: %s: bad %s", path, key);
            $fatal(1);
        end
    endtask

    task automatic read_value(input int file, input string key, output real value);
        expect_key(file, key);
        if ($fscanf(file, "%f", value) != 1) begin
            $display("lipcom_model: %s: %s has no value", path, key);
            $fatal(1);
        end
    endtask

    // Parameter file
    // One key a line, followed by its values. The order is fixed, so a missing or renamed line
    // stops the run instead of leaving a figure at zero.
    initial begin
        int  file;
        path = PARAMETERS;
        void'($value$plusargs("model_parameters=%s", path));
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("lipcom_model: cannot open %s", path);
            $fatal(1);
        end
        read_count(file, "vth_points", vth_points);
        read_values(file, "vth_v", vth_points, VTH);
        read_values(file, "offset_mv", vth_points, OFFSET);
        read_values(file, "hysteresis_mv", vth_points, HYSTERESIS);
        read_value(file, "trim_mode_mv", trim_mode_mv);
        expect_key(file, "shift_mv");
        for (int i = 0; i < LEVELS; i++)
            if ($fscanf(file, "%f", shift_table[i]) != 1) begin
                $display("lipcom_model: %s: shift_mv has fewer than 64 values", path);
                $fatal(1);
            end
        read_count(file, "overdrive_points", overdrive_points);
        read_values(file, "overdrive_mv", overdrive_points, OVERDRIVE);
        read_values(file, "delay_down_ns", overdrive_points, DELAY_DOWN);
        read_values(file, "delay_up_ns", overdrive_points, DELAY_UP);
        read_value(file, "trim_delay_ns", trim_delay_ns);
        read_value(file, "noise_mv", noise_mv);
        read_value(file, "noise_interval_ns", noise_interval_ns);
        read_value(file, "stretch_ns", stretch_ns);
        $fclose(file);
        loaded = 1;
    end

    // Piecewise-linear lookup, held flat beyond the ends
    function automatic real lookup(input real x, input int xs, input int ys, input int count);
        if (count == 1 || x <= curve[xs][0])
            return curve[ys][0];
        for (int i = 1; i < count; i++)
            if (x <= curve[xs][i])
                return curve[ys][i - 1] + (curve[ys][i] - curve[ys][i - 1])
                       * (x - curve[xs][i - 1]) / (curve[xs][i] - curve[xs][i - 1]);
        return curve[ys][count - 1];
    endfunction

    // Trim shift in mV for a DAC of (mag + half/2) units on the side that sgn selects.
    // Table index i holds level i - 31.5, so a whole number of units lies midway between two
    // levels. The DAC off is the table's zero, not the mid-point of levels -1/2 and +1/2.
    function automatic real trim_shift(input logic sign, input logic [4:0] magnitude, input logic half_on);
        real units;
        real index;
        int  below;
        units = (sign ? 1.0 : -1.0) * (real'(magnitude) + (half_on ? 0.5 : 0.0));
        if (units == 0.0)
            return 0.0;
        index = units + 31.5;
        if (index >= LEVELS - 1)
            return shift_table[LEVELS - 1];
        below = int'($floor(index));
        return shift_table[below] + (shift_table[below + 1] - shift_table[below]) * (index - below);
    endfunction

    // Input noise
    real noise_v = 0.0;
    int  noise_seed = SEED;
    initial begin
        wait (loaded);
        if (noise_mv > 0.0 && !$test$plusargs("model_noise_off"))
            forever begin
                #(noise_interval_ns);
                noise_v = 1e-3 * noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            end
    end

    // Decision with hysteresis
    // In trim mode the input switch puts vth on both gates and stage 3 loses its hysteresis.
    logic decided = 1'b0;
    real  centre;
    real  overdrive;
    real  flipped_at;
    real  due = 0.0;

    always @(in, vth, noise_v, trim_en, sgn, mag, half, loaded) begin
        real seen;
        real width;
        real beyond;
        logic next;
        if (loaded) begin
            seen   = (trim_en ? vth : in) + noise_v;
            centre = vth + 1e-3 * (lookup(vth, VTH, OFFSET, vth_points)
                                   + trim_shift(sgn, mag, half)
                                   + (trim_en ? trim_mode_mv : 0.0));
            width  = trim_en ? 0.0 : 1e-3 * lookup(vth, VTH, HYSTERESIS, vth_points);

            next = decided;
            if (!decided && seen < centre - width)
                next = 1'b1;
            else if (decided && seen > centre + width)
                next = 1'b0;

            if (next != decided) begin
                decided    = next;
                flipped_at = $realtime;
                overdrive  = 0.0;
            end

            if (cmp !== decided) begin
                beyond = 1e3 * (decided ? centre - width - seen : seen - centre - width);
                if (beyond > overdrive)
                    overdrive = beyond;
                if (trim_en)
                    due = flipped_at + trim_delay_ns;
                else if (decided)
                    due = flipped_at + lookup(overdrive, OVERDRIVE, DELAY_DOWN, overdrive_points);
                else
                    due = flipped_at + lookup(overdrive, OVERDRIVE, DELAY_UP, overdrive_points);
            end
        end
    end

    // Output after the delay, which shortens while the overdrive grows
    initial begin
        cmp = 1'b0;
        forever begin
            wait (cmp !== decided);
            while (cmp !== decided && $realtime < due)
                #0.05;
            cmp = decided;
        end
    end

    // Output gate
    // trig is held low in trim mode and for the stretch after its last fall, while the core resettles.
    logic mask = 1'b1;
    real  fall_at = 0.0;

    always @(trim_en) begin
        if (trim_en !== 1'b0)
            mask = 1'b1;
        else
            fall_at = $realtime;
    end

    always begin
        wait (loaded && mask && trim_en === 1'b0);
        if ($realtime < fall_at + stretch_ns)
            #(fall_at + stretch_ns - $realtime);
        else if (trim_en === 1'b0)
            mask = 1'b0;
    end

    assign trig = cmp && !mask;

endmodule
