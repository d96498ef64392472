`timescale 1ns/1ps

// Array trim search around eight real-number models, one scenario a run
module logic8_tb;

    localparam int  CHANNELS        = 8;
    localparam int  DECISIONS       = 6;
    localparam int  DECISION_CLOCKS = 256;
    localparam int  DECISION_CLOCKS_ALL = DECISIONS * DECISION_CLOCKS;
    // A rise of trim_en passes two synchroniser stages and the start register before the
    // settle wait begins.
    localparam int  SYNC_CLOCKS     = 3;
    // Pin samples of cmp that vote, counted from the first clock of a decision
    localparam int  VOTE_FIRST      = 128;
    localparam int  VOTE_LAST       = 254;
    localparam real FULL_SCALE      = 31.5;
    localparam real RESIDUAL_MAX_MV = 1.0;
    localparam real VTH_V           = 0.98;
    localparam real INPUT_V         = 0.92;
    localparam int  NOISE_SEED      = 7919;
    localparam int  HOLD_CLOCKS     = 300;
    localparam int  TIME_LIMIT_CLOCKS = 400000;

    // Scenario from the runner
    string scenario;
    string case_name;
    real   offset_mv [CHANNELS];
    real   noise_mv;
    real   step_mv;
    real   stretch_ns;
    real   clock_ns;
    int    settle_clocks;
    int    start_clocks;
    int    search_clocks;

    // Clock and inputs
    logic clk = 1'b0;
    bit   clock_on = 1'b0;
    logic rst_n;
    logic trim_en;
    real  in = INPUT_V;
    real  vth = VTH_V;

    always begin
        wait (clock_on);
        #(clock_ns / 2.0);
        if (clock_on)
            clk = !clk;
    end

    int unsigned edges = 0;
    int unsigned rise_edge = 0;
    always @(posedge clk) edges++;

    function automatic int since_rise();
        return int'(edges - rise_edge);
    endfunction

    // Search and models
    // The bench can take over the search's cmp and the models' words, for the vote and reset cases.
    logic [7:0]  sgn;
    logic [39:0] mag;
    logic [7:0]  half;
    logic        done;
    logic [7:0]  trig;
    logic [7:0]  model_cmp;

    bit          cmp_forced = 1'b0;
    logic [7:0]  cmp_drive = '0;
    logic [7:0]  search_cmp;
    assign search_cmp = cmp_forced ? cmp_drive : model_cmp;

    bit          word_forced = 1'b0;
    logic        word_drive = 1'b0;
    logic [7:0]  model_sgn;
    logic [39:0] model_mag;
    logic [7:0]  model_half;
    assign model_sgn  = word_forced ? {8{word_drive}} : sgn;
    assign model_mag  = word_forced ? {40{word_drive}} : mag;
    assign model_half = word_forced ? {8{word_drive}} : half;

    lipcom8_trim search (
        .clk     (clk),
        .rst_n   (rst_n),
        .trim_en (trim_en),
        .cmp     (search_cmp),
        .sgn     (sgn),
        .mag     (mag),
        .half    (half),
        .done    (done)
    );

    for (genvar c = 0; c < CHANNELS; c++) begin : channel
        lipcom_model #(.SEED(NOISE_SEED + c)) model (
            .in      (in),
            .vth     (vth),
            .trim_en (trim_en),
            .sgn     (model_sgn[c]),
            .mag     (model_mag[5 * c +: 5]),
            .half    (model_half[c]),
            .trig    (trig[c]),
            .cmp     (model_cmp[c])
        );
    end

    // Parameter files
    // Icarus takes no computed string as a parameter, so every model is named its file here.
    // The runner starts the simulation in the case's own folder, where it wrote them.
    defparam channel[0].model.PARAMETERS = "channel0.txt";
    defparam channel[1].model.PARAMETERS = "channel1.txt";
    defparam channel[2].model.PARAMETERS = "channel2.txt";
    defparam channel[3].model.PARAMETERS = "channel3.txt";
    defparam channel[4].model.PARAMETERS = "channel4.txt";
    defparam channel[5].model.PARAMETERS = "channel5.txt";
    defparam channel[6].model.PARAMETERS = "channel6.txt";
    defparam channel[7].model.PARAMETERS = "channel7.txt";

    // Check counting
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
        end
    endtask

    function automatic logic [5:0] shown(input int c);
        return {sgn[c], mag[5 * c +: 5]};
    endfunction

    function automatic logic [56:0] outputs();
        return {sgn, mag, half, done};
    endfunction

    function automatic string word_text(input logic [5:0] word);
        return $sformatf("sgn %b mag %b", word[5], word[4:0]);
    endfunction

    function automatic real level(input logic [5:0] word);
        return (word[5] ? 1.0 : -1.0) * (real'(word[4:0]) + 0.5);
    endfunction

    // Reference search
    // One step lowers the trip point by step_mv, and the comparator reads 1 while the trip point
    // lies above vth. A reading closer to its trip point than the margin may go either way, so a
    // channel's trial words are only checked up to its first such decision and its final word by
    // the residual alone.
    logic [5:0] trial_word   [CHANNELS][DECISIONS];
    logic [5:0] decided_word [CHANNELS][DECISIONS + 1];
    int         sure_until   [CHANNELS];

    function automatic real reading_margin(input int c, input logic sign, input int magnitude);
        return offset_mv[c] - step_mv * (sign ? 1.0 : -1.0) * magnitude;
    endfunction

    task automatic plan_search();
        logic       sign;
        logic [4:0] magnitude;
        logic [4:0] trial;
        real        margin;
        real        sure_mv;
        sure_mv = noise_mv > 0.0 ? step_mv / 10.0 : 0.01;
        for (int c = 0; c < CHANNELS; c++) begin
            sure_until[c]      = DECISIONS;
            trial_word[c][0]   = '0;
            decided_word[c][0] = '0;
            margin    = reading_margin(c, 1'b0, 0);
            sign      = margin > 0.0;
            magnitude = '0;
            if (margin < sure_mv && margin > -sure_mv)
                sure_until[c] = 0;
            for (int d = 1; d < DECISIONS; d++) begin
                trial = 5'b10000 >> (d - 1);
                decided_word[c][d] = {sign, magnitude};
                trial_word[c][d]   = {sign, magnitude | trial};
                margin = reading_margin(c, sign, magnitude | trial);
                if (margin < sure_mv && margin > -sure_mv && sure_until[c] == DECISIONS)
                    sure_until[c] = d;
                if ((margin > 0.0) == sign)
                    magnitude = magnitude | trial;
            end
            decided_word[c][DECISIONS] = {sign, magnitude};
        end
    endtask

    // Output gate
    // trig must stay low while trim_en is high and for the stretch after its fall. The input sits
    // 60 mV below vth, beyond any trim level, so every trig is high otherwise.
    bit  watch_trig = 1'b0;
    real last_fall = -1.0e9;

    always @(negedge trim_en)
        last_fall = $realtime;

    always @(trig)
        if (watch_trig && trig !== 8'h00)
            check(trim_en === 1'b0 && $realtime > last_fall + stretch_ns - 0.01,
                  $sformatf("trig %b in trim mode or within the stretch, fall at %0.1f ns", trig, last_fall));

    // Once trig is valid again after a fall, the words must stay as they are until trim_en rises.
    always @(sgn or mag or half or done)
        if (watch_trig && trim_en === 1'b0 && $realtime > last_fall + stretch_ns - 0.01)
            check(1'b0, $sformatf("outputs moved to %b while trig was valid", outputs()));

    task automatic check_trig_after_fall();
        #(stretch_ns + 50.0);
        check(trig === 8'hff, $sformatf("trig %b after the stretch with in below vth", trig));
    endtask

    // Steps of a search
    task automatic wait_clock(input int position);
        while (since_rise() < position)
            @(posedge clk);
        @(negedge clk);
    endtask

    // The words hold at the rise until the search starts and clears them.
    task automatic raise_trim_en();
        logic [56:0] previous;
        @(negedge clk);
        previous = outputs();
        trim_en = 1'b1;
        rise_edge = edges;
        #1;
        check(trig === 8'h00, "trig not low at once when trim_en rose");
        check(outputs() === previous, $sformatf("outputs moved from %b to %b at the rise", previous, outputs()));
    endtask

    task automatic drop_trim_en();
        trim_en = 1'b0;
        #1;
    endtask

    task automatic check_word(input int c, input logic [5:0] expected, input int d, input string what);
        if (d <= sure_until[c])
            check(shown(c) === expected,
                  $sformatf("%s: channel %0d shows %s, expected %s", what, c, word_text(shown(c)), word_text(expected)));
    endtask

    // Every word through the wait and the decisions, and the clock at which each trial appears
    task automatic check_trials();
        wait_clock(SYNC_CLOCKS + settle_clocks / 2);
        check(outputs() === 57'b0, $sformatf("outputs %b during the settle wait", outputs()));
        for (int d = 0; d < DECISIONS; d++) begin
            if (d > 0) begin
                wait_clock(start_clocks + d * DECISION_CLOCKS - 1);
                for (int c = 0; c < CHANNELS; c++)
                    check_word(c, trial_word[c][d - 1], d - 1, $sformatf("last clock of decision %0d", d - 1));
                wait_clock(start_clocks + d * DECISION_CLOCKS);
                for (int c = 0; c < CHANNELS; c++)
                    check_word(c, trial_word[c][d], d, $sformatf("first clock of decision %0d", d));
            end
            wait_clock(start_clocks + d * DECISION_CLOCKS + DECISION_CLOCKS / 2);
            for (int c = 0; c < CHANNELS; c++)
                check_word(c, trial_word[c][d], d, $sformatf("decision %0d", d));
            check(half === 8'h00 && done === 1'b0,
                  $sformatf("decision %0d shows half %b done %b", d, half, done));
        end
    endtask

    int trim_clocks = -1;

    task automatic wait_done();
        wait_clock(SYNC_CLOCKS + 1);
        check(done === 1'b0, "done still high once a new search has started");
        while (done !== 1'b1 && since_rise() < search_clocks + 8) begin
            @(posedge clk);
            #1;
        end
        check(done === 1'b1, "done did not rise");
        check(since_rise() == search_clocks, $sformatf("done rose %0d clocks after trim_en", since_rise()));
        check(half === 8'hff, $sformatf("half %b at done", half));
        if (done === 1'b1 && trim_clocks < 0) begin
            trim_clocks = since_rise();
            $display("trim clocks %0d", trim_clocks);
        end
    endtask

    // Residual after trim against the step, and the word itself where every reading was sure
    task automatic check_found();
        real found;
        real residual;
        for (int c = 0; c < CHANNELS; c++) begin
            found = level(shown(c));
            residual = offset_mv[c] - step_mv * found;
            $display("channel %0d offset %0.2f mV found level %0.1f residual %0.3f mV", c, offset_mv[c], found, residual);
            check_word(c, decided_word[c][DECISIONS], DECISIONS, "found");
            if (offset_mv[c] > step_mv * FULL_SCALE)
                check(found == FULL_SCALE, $sformatf("channel %0d found level %0.1f short of full scale", c, found));
            else if (offset_mv[c] < -step_mv * FULL_SCALE)
                check(found == -FULL_SCALE, $sformatf("channel %0d found level %0.1f short of full scale", c, found));
            else
                check(residual <= RESIDUAL_MAX_MV && residual >= -RESIDUAL_MAX_MV,
                      $sformatf("channel %0d found level %0.1f leaves %0.3f mV", c, found, residual));
        end
    endtask

    // The words, half and done must stay as they are for a number of clocks.
    task automatic check_held(input int count, input string what);
        logic [56:0] previous;
        previous = outputs();
        repeat (count) begin
            @(posedge clk);
            #1;
            if (outputs() !== previous) begin
                check(1'b0, $sformatf("%s: outputs moved from %b to %b", what, previous, outputs()));
                return;
            end
        end
        check(1'b1, what);
    endtask

    // A whole search, then a fall of trim_en after done
    task automatic full_search();
        logic [56:0] found;
        raise_trim_en();
        check_trials();
        wait_done();
        check_found();
        found = outputs();
        check_held(100, "held with trim_en high after done");
        drop_trim_en();
        check(outputs() === found, "words, half or done moved at the fall after done");
        check_trig_after_fall();
        check_held(100, "held after the fall after done");
    endtask

    // Abort after the fall, checked at once, after the stretch and for HOLD_CLOCKS clocks
    task automatic check_abort(input int d, input string where);
        for (int c = 0; c < CHANNELS; c++)
            check_word(c, decided_word[c][d], d, {where, ", at once"});
        check(half === 8'hff && done === 1'b0,
              $sformatf("%s: half %b done %b at once", where, half, done));

        check_trig_after_fall();
        for (int c = 0; c < CHANNELS; c++)
            check_word(c, decided_word[c][d], d, {where, ", after the stretch"});
        check(half === 8'hff && done === 1'b0,
              $sformatf("%s: half %b done %b after the abort", where, half, done));
        check_held(HOLD_CLOCKS, {where, ", held words"});
    endtask

    // Abort during the settle wait at its clock c
    task automatic abort_wait(input int c);
        raise_trim_en();
        wait_clock(SYNC_CLOCKS + c);
        drop_trim_en();
        check_abort(0, $sformatf("fall at clock %0d of the settle wait", c));
    endtask

    // Abort during decision d at its clock c
    task automatic abort_search(input int d, input int c);
        raise_trim_en();
        wait_clock(start_clocks + d * DECISION_CLOCKS + c);
        drop_trim_en();
        check_abort(d, $sformatf("fall at clock %0d of decision %0d", c, d));
    endtask

    // Abort just before the edge that ends decision d, or the settle wait when d is -1
    // The fall comes 1 ns after the edge that lies a clocks before the deciding edge, or 2 ns
    // before the deciding edge when a is 0. Through the synchroniser alone each of these would
    // let the decision land after the fall.
    task automatic late_abort(input int d, input int a);
        int deciding;
        deciding = start_clocks + (d + 1) * DECISION_CLOCKS;
        raise_trim_en();
        if (a > 0) begin
            while (since_rise() < deciding - a)
                @(posedge clk);
            #1;
        end else begin
            while (since_rise() < deciding - 1)
                @(posedge clk);
            #(clock_ns - 2.0);
        end
        drop_trim_en();
        if (d < 0)
            check_abort(0, $sformatf("fall %0d clocks before the end of the settle wait at %0.1f ns a clock", a, clock_ns));
        else
            check_abort(d, $sformatf("fall %0d clocks before the end of decision %0d at %0.1f ns a clock", a, d, clock_ns));
    endtask

    // Clock stopped during a search, at either level
    task automatic stop_clock(input logic level_held, input real time_ns);
        logic [56:0] previous;
        if (level_held)
            @(posedge clk);
        else
            @(negedge clk);
        clock_on = 1'b0;
        #1;
        previous = outputs();
        #(time_ns);
        check(outputs() === previous && clk === level_held,
              $sformatf("outputs moved from %b to %b while the clock stood at %b", previous, outputs(), level_held));
        check(^outputs() !== 1'bx, $sformatf("outputs %b unknown while the clock stood", outputs()));
        clock_on = 1'b1;
    endtask

    task automatic stopped_clock_search();
        raise_trim_en();
        wait_clock(SYNC_CLOCKS + settle_clocks / 3);
        stop_clock(1'b1, 10000.0);
        wait_clock(start_clocks + 2 * DECISION_CLOCKS + 100);
        stop_clock(1'b0, 10000.0);
        wait_clock(start_clocks + 4 * DECISION_CLOCKS + 50);
        stop_clock(1'b1, 10000.0);
        wait_done();
        check_found();
        drop_trim_en();
        check_trig_after_fall();
        repeat (100) @(posedge clk);
    endtask

    // Reset pulse during a search, trim_en staying high
    // The synchroniser comes out of reset low, so the high trim_en counts as a rise and a new search runs.
    task automatic reset_during_search();
        raise_trim_en();
        wait_clock(start_clocks + 3 * DECISION_CLOCKS + 50);
        rst_n = 1'b0;
        #1;
        check(outputs() === 57'b0, $sformatf("outputs %b at once in reset", outputs()));
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        rise_edge = edges;
        check_trials();
        wait_done();
        check_found();
        drop_trim_en();
        check_trig_after_fall();
        repeat (100) @(posedge clk);
    endtask

    // Majority vote
    // The bench drives every cmp with a burst of 64 or 63 high pin samples a decision, placed so
    // that each burst either fills the vote window from its first or its last sample, or
    // overhangs it by one sample at that end. The kind differs between channels and decisions,
    // so the word shows both where the window lies and that every channel votes on its own.
    bit vote_active = 1'b0;

    function automatic int vote_kind(input int c, input int d);
        return (c + d * (1 + c / 4)) % 4;
    endfunction

    function automatic logic vote_drive(input int kind, input int r);
        case (kind)
            0:       return r >= VOTE_FIRST && r < VOTE_FIRST + 64;
            1:       return r >= VOTE_FIRST - 1 && r < VOTE_FIRST + 63;
            2:       return r > VOTE_LAST - 64 && r <= VOTE_LAST;
            default: return r > VOTE_LAST - 63 && r <= VOTE_LAST + 1;
        endcase
    endfunction

    // Bursts of kinds 0 and 2 hold 64 votes, the others 63.
    function automatic logic [5:0] voted_word(input int c);
        logic       sign;
        logic [4:0] magnitude;
        logic [5:0] majority;
        for (int d = 0; d < DECISIONS; d++)
            majority[d] = vote_kind(c, d) % 2 == 0;
        sign = majority[0];
        magnitude = '0;
        for (int d = 1; d < DECISIONS; d++)
            if (majority[d] == sign)
                magnitude = magnitude | (5'b10000 >> (d - 1));
        return {sign, magnitude};
    endfunction

    // The value set after an edge is sampled at the next one.
    always @(negedge clk)
        if (vote_active) begin
            int sample;
            int d;
            sample = since_rise() + 1 - start_clocks;
            d = sample / DECISION_CLOCKS;
            for (int c = 0; c < CHANNELS; c++)
                cmp_drive[c] = sample >= 0 && d < DECISIONS && vote_drive(vote_kind(c, d), sample % DECISION_CLOCKS);
        end

    task automatic vote_search();
        cmp_forced = 1'b1;
        vote_active = 1'b1;
        raise_trim_en();
        wait_done();
        for (int c = 0; c < CHANNELS; c++)
            check(shown(c) === voted_word(c),
                  $sformatf("vote: channel %0d found %s, expected %s", c, word_text(shown(c)), word_text(voted_word(c))));
        drop_trim_en();
        vote_active = 1'b0;
        repeat (50) @(posedge clk);
    endtask

    // Power-up with trim_en high
    // The search must run once from the release of reset and then hold its words.
    task automatic power_up_search();
        rst_n   = 1'b0;
        trim_en = 1'b1;
        clock_on = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        rise_edge = edges;
        watch_trig = 1'b1;
        check_trials();
        wait_done();
        check_found();
        check_held(2 * search_clocks, "held with trim_en high since power-up");
        drop_trim_en();
        check_trig_after_fall();
        check_held(100, "held after the fall");
    endtask

    // Reset test
    // Every input of the search and the models' words go through X and Z before and during reset.
    // Outputs still unknown are counted at every clock after the release, bit by bit.
    int unknown_outputs = 0;

    task automatic count_unknown(input int count);
        logic [56:0] sampled;
        repeat (count) begin
            @(posedge clk);
            #1;
            sampled = outputs();
            for (int i = 0; i < 57; i++)
                if (sampled[i] !== 1'b0 && sampled[i] !== 1'b1)
                    unknown_outputs++;
        end
    endtask

    task automatic unknown_inputs(input logic value);
        rst_n       = value;
        trim_en     = value;
        cmp_forced  = 1'b1;
        cmp_drive   = {8{value}};
        word_forced = 1'b1;
        word_drive  = value;
    endtask

    task automatic reset_test();
        clock_on = 1'b0;
        unknown_inputs(1'bx);
        clk = 1'bx;
        #40 clk = 1'b1;
        #40 clk = 1'bx;
        #40 clk = 1'b0;
        #40 clk = 1'b1;
        unknown_inputs(1'bz);
        #40 clk = 1'bz;
        #40 clk = 1'b0;
        #40 clk = 1'bz;
        #40 clk = 1'b1;

        // in reset, the other inputs still unknown
        rst_n = 1'b0;
        #1;
        check(outputs() === 57'b0, $sformatf("outputs %b at once in reset", outputs()));
        for (int i = 0; i < 8; i++) begin
            trim_en   = i[0] ? 1'bz : 1'bx;
            cmp_drive = i[1] ? 8'hxx : 8'hzz;
            #20 clk = i[0] ? 1'bx : 1'b0;
            #20 clk = 1'b1;
        end
        #20 clk = 1'b0;
        check(outputs() === 57'b0, $sformatf("outputs %b in reset with unknown inputs", outputs()));

        // release with trim_en already high
        trim_en     = 1'b1;
        cmp_forced  = 1'b0;
        word_forced = 1'b0;
        clock_on    = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        rise_edge = edges;
        watch_trig = 1'b1;
        fork
            count_unknown(search_clocks + 200);
            begin
                check_trials();
                wait_done();
                check_found();
            end
        join
        drop_trim_en();
        count_unknown(200);
    endtask

    // Scenarios
    initial begin
        string key;
        real   value;
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("case=%s", case_name)
            || !$value$plusargs("noise_mv=%f", noise_mv) || !$value$plusargs("step_mv=%f", step_mv)
            || !$value$plusargs("stretch_ns=%f", stretch_ns) || !$value$plusargs("clock_ns=%f", clock_ns)
            || !$value$plusargs("settle_clocks=%d", settle_clocks)) begin
            $display("logic8_tb: a plusarg is missing");
            $fatal(1);
        end
        for (int c = 0; c < CHANNELS; c++) begin
            key = $sformatf("offset%0d_mv=%%f", c);
            if (!$value$plusargs(key, value)) begin
                $display("logic8_tb: no offset for channel %0d", c);
                $fatal(1);
            end
            offset_mv[c] = value;
        end
        start_clocks  = SYNC_CLOCKS + settle_clocks;
        search_clocks = start_clocks + DECISION_CLOCKS_ALL;
        plan_search();

        if (scenario == "reset")
            reset_test();
        else if (scenario == "power_up")
            power_up_search();
        else begin
            rst_n   = 1'b0;
            trim_en = 1'b0;
            clock_on = 1'b1;
            repeat (4) @(negedge clk);
            rst_n = 1'b1;
            watch_trig = 1'b1;
            repeat (10) @(negedge clk);

            if (scenario == "search")
                full_search();
            else if (scenario == "sequence") begin
                full_search();
                full_search();
                abort_wait(0);
                abort_wait(settle_clocks / 2);
                abort_wait(settle_clocks - 1);
                for (int d = 0; d < DECISIONS; d++) begin
                    abort_search(d, 0);
                    abort_search(d, 100);
                    abort_search(d, 200);
                    abort_search(d, DECISION_CLOCKS - 1);
                end
                full_search();
                stopped_clock_search();
                reset_during_search();
            end else if (scenario == "late_abort") begin
                for (int d = -1; d < DECISIONS; d++)
                    for (int a = 2; a >= 0; a--)
                        late_abort(d, a);
                full_search();
            end else if (scenario == "vote")
                vote_search();
            else begin
                $display("logic8_tb: unknown scenario %s", scenario);
                $fatal(1);
            end
        end

        if (scenario == "reset")
            $display("unknown outputs %0d", unknown_outputs);
        $display("end of case %s: checks %0d, failures %0d", case_name, checks, failures);
        $finish;
    end

    // Simulated-time limit for a bench that hangs
    initial begin
        wait (clock_ns > 0.0);
        #(TIME_LIMIT_CLOCKS * clock_ns);
        $display("logic8_tb: %s passed the time limit", case_name);
        $fatal(1);
    end

endmodule
