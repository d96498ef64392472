`timescale 1ns/1ps

// Real-number model of the LIPCOM analog top, for the search's testbench and for long records.
// The comparator trips down at vth + offset + shift - hysteresis and up at the same centre plus
// hysteresis, which is half the distance between the trip points. Shift is the input step table of
// the 64 trim levels, taken at a few thresholds because the step moves with vth, and a trial word
// with half off lands between its two neighbouring levels. The hysteresis with the DAC off is scaled
// by a second table over the levels, since the trim imbalance lowers the first-stage gain. The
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
    localparam int MAX_ROWS   = 8;

    // Parameters of the corner
    // Tables against vth and against overdrive, one row each
    localparam int VTH        = 0;
    localparam int OFFSET     = 1;
    localparam int HYSTERESIS = 2;
    localparam int OVERDRIVE  = 3;
    localparam int DELAY_DOWN = 4;
    localparam int DELAY_UP   = 5;

    // Level tables, one row a threshold
    localparam int SHIFT = 0;
    localparam int SCALE = 1;

    real curve [6][MAX_POINTS];
    int  vth_points;
    int  overdrive_points;
    real trim_mode_mv;
    int  level_points;
    real level_vth [MAX_ROWS];
    real level_table [2][MAX_ROWS][LEVELS];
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

    task automatic read_count(input int file, input string key, input int most, output int count);
        expect_key(file, key);
        if ($fscanf(file, "%d", count) != 1 || count < 1 || count > most) begin
            $display("lipcom_model: %s: bad %s", path, key);
            $fatal(1);
        end
    endtask

    task automatic read_levels(input int file, input string key, input int quantity, input int row);
        real value;
        expect_key(file, key);
        for (int i = 0; i < LEVELS; i++)
            if ($fscanf(file, "%f", value) == 1)
                level_table[quantity][row][i] = value;
            else begin
                $display("lipcom_model: %s: %s has fewer than %0d values", path, key, LEVELS);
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
        read_count(file, "vth_points", MAX_POINTS, vth_points);
        read_values(file, "vth_v", vth_points, VTH);
        read_values(file, "offset_mv", vth_points, OFFSET);
        read_values(file, "hysteresis_mv", vth_points, HYSTERESIS);
        read_value(file, "trim_mode_mv", trim_mode_mv);
        read_count(file, "level_points", MAX_ROWS, level_points);
        expect_key(file, "level_vth_v");
        for (int row = 0; row < level_points; row++)
            if ($fscanf(file, "%f", level_vth[row]) != 1) begin
                $display("lipcom_model: %s: level_vth_v has fewer than %0d values", path, level_points);
                $fatal(1);
            end
        for (int row = 0; row < level_points; row++)
            read_levels(file, "shift_mv", SHIFT, row);
        for (int row = 0; row < level_points; row++)
            read_levels(file, "hysteresis_scale", SCALE, row);
        read_count(file, "overdrive_points", MAX_POINTS, overdrive_points);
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

    // One row of a level table at a DAC of `units` on the side of its sign.
    // Index i holds level i - 31.5, so a whole number of units lies midway between two levels.
    function automatic real level_row(input int quantity, input int row, input real units);
        real index;
        int  below;
        index = units + 31.5;
        if (index <= 0.0)
            return level_table[quantity][row][0];
        if (index >= LEVELS - 1)
            return level_table[quantity][row][LEVELS - 1];
        below = int'($floor(index));
        return level_table[quantity][row][below]
               + (level_table[quantity][row][below + 1] - level_table[quantity][row][below]) * (index - below);
    endfunction

    // Level table at the threshold, linear between its rows and held flat beyond them
    function automatic real level_value(input int quantity, input real units, input real threshold);
        if (level_points == 1 || threshold <= level_vth[0])
            return level_row(quantity, 0, units);
        for (int row = 1; row < level_points; row++)
            if (threshold <= level_vth[row])
                return level_row(quantity, row - 1, units)
                       + (level_row(quantity, row, units) - level_row(quantity, row - 1, units))
                       * (threshold - level_vth[row - 1]) / (level_vth[row] - level_vth[row - 1]);
        return level_row(quantity, level_points - 1, units);
    endfunction

    // DAC current in units, (mag + half/2) on the side that sgn selects
    function automatic real dac_units(input logic sign, input logic [4:0] magnitude, input logic half_on);
        return (sign ? 1.0 : -1.0) * (real'(magnitude) + (half_on ? 0.5 : 0.0));
    endfunction

    // Trim shift in mV. The DAC off is the table's zero, not the mid-point of levels -1/2 and +1/2.
    function automatic real trim_shift(input real units, input real threshold);
        return units == 0.0 ? 0.0 : level_value(SHIFT, units, threshold);
    endfunction

    // Hysteresis over the one with the DAC off
    function automatic real hysteresis_scale(input real units, input real threshold);
        return units == 0.0 ? 1.0 : level_value(SCALE, units, threshold);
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
        real units;
        real width;
        real beyond;
        logic next;
        if (loaded) begin
            seen   = (trim_en ? vth : in) + noise_v;
            units  = dac_units(sgn, mag, half);
            centre = vth + 1e-3 * (lookup(vth, VTH, OFFSET, vth_points)
                                   + trim_shift(units, vth)
                                   + (trim_en ? trim_mode_mv : 0.0));
            width  = trim_en ? 0.0 : 1e-3 * lookup(vth, VTH, HYSTERESIS, vth_points) * hysteresis_scale(units, vth);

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

    // The block above writes fall_at on the same trim_en event that wakes this one, so #0 lets it
    // run first. Without it the order is up to the simulator, and an old fall_at can drop the mask
    // at once (seen with eight instances on one trim_en).
    always begin
        wait (loaded && mask && trim_en === 1'b0);
        #0;
        if ($realtime < fall_at + stretch_ns)
            #(fall_at + stretch_ns - $realtime);
        else if (trim_en === 1'b0)
            mask = 1'b0;
    end

    assign trig = cmp && !mask;

endmodule
