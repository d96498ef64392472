`timescale 1ns/1ps

// Trim search around the real-number model, one scenario a run
module logic_tb;

    localparam int  DECISIONS       = 6;
    localparam int  DECISION_CLOCKS = 256;
    localparam int  SEARCH_CLOCKS   = DECISIONS * DECISION_CLOCKS;
    // A rise of trim_en passes two synchroniser stages and the start register before the clocks
    // of the first decision begin.
    localparam int  START_CLOCKS    = 3;
    localparam real FULL_SCALE      = 31.5;
    localparam real VTH_V           = 0.98;
    localparam real INPUT_V         = 0.92;
    localparam int  NOISE_SEED      = 7919;
    localparam int  HOLD_CLOCKS     = 300;

    // Scenario from the runner
    string scenario;
    string case_name;
    real   offset_mv;
    real   noise_mv;
    real   step_mv;
    real   stretch_ns;
    real   clock_ns;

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

    // Search and model
    // The bench can take over the search's cmp and the model's word, for the vote and reset cases.
    logic       sgn;
    logic [4:0] mag;
    logic       half;
    logic       done;
    logic       trig;
    logic       model_cmp;

    bit         cmp_forced = 1'b0;
    logic       cmp_drive = 1'b0;
    logic       search_cmp;
    assign search_cmp = cmp_forced ? cmp_drive : model_cmp;

    bit         word_forced = 1'b0;
    logic [6:0] word_drive = '0;
    logic       model_sgn;
    logic [4:0] model_mag;
    logic       model_half;
    assign {model_sgn, model_mag, model_half} = word_forced ? word_drive : {sgn, mag, half};

    lipcom_trim search (
        .clk     (clk),
        .rst_n   (rst_n),
        .trim_en (trim_en),
        .cmp     (search_cmp),
        .sgn     (sgn),
        .mag     (mag),
        .half    (half),
        .done    (done)
    );

    lipcom_model #(.SEED(NOISE_SEED)) model (
        .in      (in),
        .vth     (vth),
        .trim_en (trim_en),
        .sgn     (model_sgn),
        .mag     (model_mag),
        .half    (model_half),
        .trig    (trig),
        .cmp     (model_cmp)
    );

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

    function automatic logic [5:0] shown();
        return {sgn, mag};
    endfunction

    function automatic string word_text(input logic [5:0] word);
        return $sformatf("sgn %b mag %b", word[5], word[4:0]);
    endfunction

    function automatic real level(input logic [5:0] word);
        return (word[5] ? 1.0 : -1.0) * (real'(word[4:0]) + 0.5);
    endfunction

    // Reference search
    // One step lowers the trip point by step_mv, and the comparator reads 1 while the trip point
    // lies above vth. The offset cases keep clear of the trial levels, so every reading is sure.
    logic [5:0] trial_word   [DECISIONS];
    logic [5:0] decided_word [DECISIONS + 1];

    function automatic logic reading(input logic sign, input int magnitude);
        return offset_mv - step_mv * (sign ? 1.0 : -1.0) * magnitude > 0.0;
    endfunction

    task automatic plan_search();
        logic       sign;
        logic [4:0] magnitude;
        logic [4:0] trial;
        trial_word[0]   = '0;
        decided_word[0] = '0;
        sign      = reading(1'b0, 0);
        magnitude = '0;
        for (int d = 1; d < DECISIONS; d++) begin
            trial = 5'b10000 >> (d - 1);
            decided_word[d] = {sign, magnitude};
            trial_word[d]   = {sign, magnitude | trial};
            if (reading(sign, magnitude | trial) == sign)
                magnitude = magnitude | trial;
        end
        decided_word[DECISIONS] = {sign, magnitude};
    endtask

    // Output gate
    // trig must stay low while trim_en is high and for the stretch after its fall. The input sits
    // 60 mV below vth, beyond any trim level, so trig is high otherwise.
    bit  watch_trig = 1'b0;
    real last_fall = -1.0e9;

    always @(negedge trim_en)
        last_fall = $realtime;

    always @(trig)
        if (watch_trig && trig !== 1'b0)
            check(trim_en === 1'b0 && $realtime > last_fall + stretch_ns - 0.01,
                  $sformatf("trig %b in trim mode or within the stretch", trig));

    // Once trig is valid again after a fall, the word must stay as it is until trim_en rises.
    always @(sgn or mag or half or done)
        if (watch_trig && trim_en === 1'b0 && $realtime > last_fall + stretch_ns - 0.01)
            check(1'b0, $sformatf("word moved to %s half %b done %b while trig was valid",
                                  word_text(shown()), half, done));

    task automatic check_trig_after_fall();
        #(stretch_ns + 50.0);
        check(trig === 1'b1, $sformatf("trig %b after the stretch with in below vth", trig));
    endtask

    // Steps of a search
    task automatic wait_clock(input int position);
        while (since_rise() < position)
            @(posedge clk);
        @(negedge clk);
    endtask

    task automatic raise_trim_en();
        @(negedge clk);
        trim_en = 1'b1;
        rise_edge = edges;
        #1;
        check(trig === 1'b0, "trig not low at once when trim_en rose");
    endtask

    task automatic drop_trim_en();
        trim_en = 1'b0;
        #1;
    endtask

    task automatic check_trials();
        for (int d = 0; d < DECISIONS; d++) begin
            wait_clock(START_CLOCKS + d * DECISION_CLOCKS + DECISION_CLOCKS / 2);
            check(shown() === trial_word[d] && half === 1'b0 && done === 1'b0,
                  $sformatf("decision %0d shows %s half %b done %b, expected %s half 0 done 0",
                            d, word_text(shown()), half, done, word_text(trial_word[d])));
        end
    endtask

    task automatic wait_done();
        wait_clock(START_CLOCKS + 1);
        check(done === 1'b0, "done still high once a new search has started");
        while (done !== 1'b1 && since_rise() < SEARCH_CLOCKS + START_CLOCKS + 8) begin
            @(posedge clk);
            #1;
        end
        check(done === 1'b1, "done did not rise");
        check(since_rise() >= SEARCH_CLOCKS && since_rise() <= SEARCH_CLOCKS + START_CLOCKS + 2,
              $sformatf("done rose %0d clocks after trim_en", since_rise()));
        check(half === 1'b1, $sformatf("half %b at done", half));
    endtask

    task automatic check_found(input logic [5:0] expected, input bit noisy);
        real found;
        real ideal;
        found = level(shown());
        ideal = level(expected);
        $display("found level %0.1f, noise-free level %0.1f", found, ideal);
        if (noisy)
            check(found >= ideal - 1.0 && found <= ideal + 1.0,
                  $sformatf("found level %0.1f, more than one step from %0.1f", found, ideal));
        else begin
            check(shown() === expected,
                  $sformatf("found %s, expected %s", word_text(shown()), word_text(expected)));
            if (offset_mv > step_mv * FULL_SCALE)
                check(found == FULL_SCALE, $sformatf("found level %0.1f beyond full scale", found));
            else if (offset_mv < -step_mv * FULL_SCALE)
                check(found == -FULL_SCALE, $sformatf("found level %0.1f beyond full scale", found));
            else
                check(offset_mv - step_mv * found <= step_mv / 2.0 && step_mv * found - offset_mv <= step_mv / 2.0,
                      $sformatf("found level %0.1f leaves %0.3f mV", found, offset_mv - step_mv * found));
        end
    endtask

    // The word, half and done must stay as they are for a number of clocks.
    task automatic check_held(input int count, input string what);
        logic [7:0] previous;
        previous = {sgn, mag, half, done};
        repeat (count) begin
            @(posedge clk);
            #1;
            if ({sgn, mag, half, done} !== previous) begin
                check(1'b0, $sformatf("%s: outputs moved from %b to %b", what, previous, {sgn, mag, half, done}));
                return;
            end
        end
        check(1'b1, what);
    endtask

    // A whole search, then a fall of trim_en after done
    task automatic full_search(input bit noisy);
        logic [5:0] found;
        raise_trim_en();
        if (!noisy)
            check_trials();
        wait_done();
        check_found(decided_word[DECISIONS], noisy);
        found = shown();
        check_held(100, "held with trim_en high after done");
        drop_trim_en();
        check(shown() === found && half === 1'b1 && done === 1'b1, "word, half or done moved at the fall after done");
        check_trig_after_fall();
        check_held(100, "held after the fall after done");
    endtask

    // Abort after the fall, checked at once, after the stretch and for HOLD_CLOCKS clocks
    task automatic check_abort(input int d, input string where);
        logic [5:0] decided;
        logic [5:0] held;
        decided = decided_word[d];
        check(shown() === decided && half === 1'b1 && done === 1'b0,
              $sformatf("%s: shows %s half %b done %b at once, expected %s half 1 done 0",
                        where, word_text(shown()), half, done, word_text(decided)));

        check_trig_after_fall();
        held = shown();
        check(held === decided,
              $sformatf("%s: holds %s, expected %s", where, word_text(held), word_text(decided)));
        check(half === 1'b1 && done === 1'b0,
              $sformatf("%s: half %b done %b after the abort", where, half, done));
        check_held(HOLD_CLOCKS, {where, ", held word"});
    endtask

    // Abort during decision d at its clock c
    task automatic abort_search(input int d, input int c);
        raise_trim_en();
        wait_clock(START_CLOCKS + d * DECISION_CLOCKS + c);
        drop_trim_en();
        check_abort(d, $sformatf("fall at clock %0d of decision %0d", c, d));
    endtask

    // Abort just before the edge that ends decision d
    // The fall comes 1 ns after the edge that lies a clocks before the deciding edge, or 2 ns
    // before the deciding edge when a is 0. Through the synchroniser alone each of these would
    // let the decision land after the fall.
    task automatic late_abort(input int d, input int a);
        int deciding;
        deciding = START_CLOCKS + (d + 1) * DECISION_CLOCKS;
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
        check_abort(d, $sformatf("fall %0d clocks before the end of decision %0d at %0.1f ns a clock", a, d, clock_ns));
    endtask

    // Clock stopped during a search
    task automatic stop_clock(input logic level_held, input real time_ns);
        logic [7:0] previous;
        if (level_held)
            @(posedge clk);
        else
            @(negedge clk);
        clock_on = 1'b0;
        #1;
        previous = {sgn, mag, half, done};
        #(time_ns);
        check({sgn, mag, half, done} === previous && clk === level_held,
              $sformatf("outputs moved from %b to %b while the clock stood at %b", previous, {sgn, mag, half, done}, level_held));
        clock_on = 1'b1;
    endtask

    task automatic stopped_clock_search();
        raise_trim_en();
        wait_clock(START_CLOCKS + 2 * DECISION_CLOCKS + 100);
        stop_clock(1'b0, 10000.0);
        wait_clock(START_CLOCKS + 4 * DECISION_CLOCKS + 50);
        stop_clock(1'b1, 10000.0);
        wait_done();
        check_found(decided_word[DECISIONS], 1'b0);
        drop_trim_en();
        check_trig_after_fall();
        repeat (100) @(posedge clk);
    endtask

    // Reset pulse during a search, trim_en staying high
    // The synchroniser comes out of reset low, so the high trim_en counts as a rise and a new search runs.
    task automatic reset_during_search();
        raise_trim_en();
        wait_clock(START_CLOCKS + 3 * DECISION_CLOCKS + 50);
        rst_n = 1'b0;
        #1;
        check({sgn, mag, half, done} === 8'b0, $sformatf("outputs %b at once in reset", {sgn, mag, half, done}));
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        rise_edge = edges;
        check_trials();
        wait_done();
        check_found(decided_word[DECISIONS], 1'b0);
        drop_trim_en();
        check_trig_after_fall();
        repeat (100) @(posedge clk);
    endtask

    // Majority vote
    // The bench drives cmp. Pattern 1 puts 64 high clocks inside the vote window of a decision and
    // pattern 0 puts 63, so the result shows whether 64 of the 127 votes make a majority.
    // The settle cases hold cmp at one level for the first 110 clocks of each decision and at the
    // other after them, so only the later level may vote.
    typedef enum { BURSTS, SETTLE_HIGH, SETTLE_LOW } vote_kind_t;
    vote_kind_t vote_kind;
    logic [5:0] vote_pattern;
    bit         vote_active = 1'b0;

    always @(negedge clk)
        if (vote_active) begin
            int position;
            int d;
            int c;
            position = since_rise() - START_CLOCKS;
            d = position / DECISION_CLOCKS;
            c = position % DECISION_CLOCKS;
            if (position < 0 || d >= DECISIONS)
                cmp_drive = 1'b0;
            else if (vote_kind == SETTLE_HIGH)
                cmp_drive = c < 110;
            else if (vote_kind == SETTLE_LOW)
                cmp_drive = c >= 110;
            else
                cmp_drive = c >= 170 && c < (vote_pattern[d] ? 234 : 233);
        end

    function automatic logic [5:0] voted_word();
        logic       sign;
        logic [4:0] magnitude;
        logic [5:0] majority;
        case (vote_kind)
            SETTLE_HIGH: majority = '0;
            SETTLE_LOW:  majority = '1;
            default:     majority = vote_pattern;
        endcase
        sign = majority[0];
        magnitude = '0;
        for (int d = 1; d < DECISIONS; d++)
            if (majority[d] == sign)
                magnitude = magnitude | (5'b10000 >> (d - 1));
        return {sign, magnitude};
    endfunction

    task automatic vote_search(input vote_kind_t kind, input logic [5:0] pattern);
        logic [5:0] expected;
        vote_kind = kind;
        vote_pattern = pattern;
        expected = voted_word();
        vote_active = 1'b1;
        raise_trim_en();
        wait_done();
        check(shown() === expected,
              $sformatf("vote %s %b: found %s, expected %s", kind.name(), pattern, word_text(shown()), word_text(expected)));
        drop_trim_en();
        vote_active = 1'b0;
        repeat (50) @(posedge clk);
    endtask

    // Reset test
    // Every input of the search and the model's word go through X and Z before and during reset.
    // Outputs still unknown are counted at every clock after the release, bit by bit.
    int unknown_outputs = 0;

    task automatic count_unknown(input int count);
        logic [7:0] outputs;
        repeat (count) begin
            @(posedge clk);
            #1;
            outputs = {sgn, mag, half, done};
            for (int i = 0; i < 8; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown_outputs++;
        end
    endtask

    task automatic unknown_inputs(input logic value);
        rst_n       = value;
        trim_en     = value;
        cmp_forced  = 1'b1;
        cmp_drive   = value;
        word_forced = 1'b1;
        word_drive  = {7{value}};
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
        check({sgn, mag, half, done} === 8'b0, $sformatf("outputs %b at once in reset", {sgn, mag, half, done}));
        for (int i = 0; i < 8; i++) begin
            trim_en   = i[0] ? 1'bz : 1'bx;
            cmp_drive = i[1] ? 1'bx : 1'bz;
            #20 clk = i[0] ? 1'bx : 1'b0;
            #20 clk = 1'b1;
        end
        #20 clk = 1'b0;
        check({sgn, mag, half, done} === 8'b0, $sformatf("outputs %b in reset with unknown inputs", {sgn, mag, half, done}));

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
            count_unknown(SEARCH_CLOCKS + 200);
            begin
                check_trials();
                wait_done();
                check_found(decided_word[DECISIONS], 1'b0);
            end
        join
        drop_trim_en();
        count_unknown(200);
    endtask

    // Scenarios
    initial begin
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("case=%s", case_name)
            || !$value$plusargs("offset_mv=%f", offset_mv) || !$value$plusargs("noise_mv=%f", noise_mv)
            || !$value$plusargs("step_mv=%f", step_mv) || !$value$plusargs("stretch_ns=%f", stretch_ns)
            || !$value$plusargs("clock_ns=%f", clock_ns)) begin
            $display("logic_tb: a plusarg is missing");
            $fatal(1);
        end
        plan_search();

        if (scenario == "reset")
            reset_test();
        else begin
            rst_n   = 1'b0;
            trim_en = 1'b0;
            clock_on = 1'b1;
            repeat (4) @(negedge clk);
            rst_n = 1'b1;
            watch_trig = 1'b1;
            repeat (10) @(negedge clk);

            if (scenario == "search")
                full_search(noise_mv > 0.0);
            else if (scenario == "sequence") begin
                full_search(1'b0);
                full_search(1'b0);
                for (int d = 0; d < DECISIONS; d++) begin
                    abort_search(d, 0);
                    abort_search(d, 100);
                    abort_search(d, 200);
                    abort_search(d, DECISION_CLOCKS - 1);
                end
                full_search(1'b0);
                stopped_clock_search();
                reset_during_search();
            end else if (scenario == "late_abort") begin
                for (int d = 0; d < DECISIONS; d++)
                    for (int a = 2; a >= 0; a--)
                        late_abort(d, a);
                full_search(1'b0);
            end else if (scenario == "vote") begin
                cmp_forced = 1'b1;
                vote_search(BURSTS, 6'b010101);
                vote_search(BURSTS, 6'b101011);
                vote_search(BURSTS, 6'b001010);
                vote_search(SETTLE_HIGH, '0);
                vote_search(SETTLE_LOW, '0);
            end else begin
                $display("logic_tb: unknown scenario %s", scenario);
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
        #50ms;
        $display("logic_tb: %s passed the time limit", case_name);
        $fatal(1);
    end

endmodule
