`timescale 1ns/1ps

// This module trims the eight channels of the array at once, one successive-approximation search
// a channel on a shared clock counter. A rising trim_en first waits SETTLE_WAIT_CLOCKS for the
// array's DAC reference, then runs six decisions of 256 clocks, each a majority vote of every
// channel's own cmp over the last 127 clocks: the sign with the DAC off, then magnitude bits 4
// down to 0. After the sixth decision every channel raises half and done rises. A fall of trim_en
// before then drops the bit under trial, raises half without waiting for a clock, and no decision
// commits after it.
module lipcom8_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim_en,
    input  logic [7:0]  cmp,
    output logic [7:0]  sgn,
    output logic [39:0] mag,
    output logic [7:0]  half,
    output logic        done
);

    localparam int unsigned CHANNELS = 8;
    localparam int unsigned SETTLE_WAIT_CLOCKS = 2400;
    localparam int unsigned SETTLE_CLOCKS = 129;
    localparam int unsigned VOTE_MAJORITY = 64;
    localparam int unsigned DECISION_LAST = 255;
    // The wait and the decisions share one counter, wide enough for the longer of the two.
    localparam int unsigned COUNT_BITS = SETTLE_WAIT_CLOCKS > 256 ? $clog2(SETTLE_WAIT_CLOCKS) : 8;

    // Input synchronisers
    logic [1:0]                trim_en_sync;
    logic                      trim_en_last;
    logic [CHANNELS-1:0]       cmp_first;
    logic [CHANNELS-1:0]       cmp_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_en_sync <= '0;
            trim_en_last <= 1'b0;
            cmp_first    <= '0;
            cmp_sync     <= '0;
        end else begin
            trim_en_sync <= {trim_en_sync[0], trim_en};
            trim_en_last <= trim_en_sync[1];
            cmp_first    <= cmp;
            cmp_sync     <= cmp_first;
        end
    end

    wire start = trim_en_sync[1] && !trim_en_last;
    wire stop  = !trim_en_sync[1] && trim_en_last;

    // Search state
    logic                      running;
    logic                      armed;
    logic                      waiting;
    logic [2:0]                decision;
    logic [COUNT_BITS-1:0]     clocks;
    logic [CHANNELS-1:0][6:0]  votes;
    logic [CHANNELS-1:0]       sgn_word;
    logic [CHANNELS-1:0][4:0]  mag_word;
    logic [CHANNELS-1:0]       half_word;

    logic [4:0] trial;
    always_comb begin
        trial = '0;
        if (armed && decision != 3'd0)
            trial = 5'b10000 >> (decision - 3'd1);
    end

    logic [CHANNELS-1:0][6:0] votes_total;
    logic [CHANNELS-1:0]      majority;
    always_comb
        for (int c = 0; c < CHANNELS; c++) begin
            votes_total[c] = votes[c] + 7'(cmp_sync[c]);
            majority[c]    = votes_total[c] >= 7'(VOTE_MAJORITY);
        end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            armed     <= 1'b0;
            waiting   <= 1'b0;
            decision  <= '0;
            clocks    <= '0;
            votes     <= '0;
            sgn_word  <= '0;
            mag_word  <= '0;
            half_word <= '0;
            done      <= 1'b0;
        end else if (start) begin
            running   <= 1'b1;
            armed     <= 1'b1;
            waiting   <= 1'b1;
            decision  <= '0;
            clocks    <= '0;
            votes     <= '0;
            sgn_word  <= '0;
            mag_word  <= '0;
            half_word <= '0;
            done      <= 1'b0;
        end else if (running && stop) begin
            running <= 1'b0;
            waiting <= 1'b0;
            for (int c = 0; c < CHANNELS; c++)
                mag_word[c] <= mag_word[c] & ~trial;
            half_word <= '1;
        end else if (running && waiting) begin
            // Reference settling
            if (clocks == COUNT_BITS'(SETTLE_WAIT_CLOCKS - 1)) begin
                clocks  <= '0;
                waiting <= 1'b0;
            end else begin
                clocks <= clocks + 1'b1;
            end
        end else if (running) begin
            clocks <= clocks + 1'b1;
            if (clocks >= COUNT_BITS'(SETTLE_CLOCKS))
                votes <= votes_total;

            if (clocks == COUNT_BITS'(DECISION_LAST)) begin
                clocks <= '0;
                votes  <= '0;
            end

            // Decision
            // The raw trim_en gates the commit, as in the single channel. Through the
            // synchroniser a fall in the last two clocks of a decision would let it land after
            // the fall, up to 2 us later at 1 MHz, when the output gate no longer masks trig.
            // A low pulse too short for the synchroniser repeats the decision.
            if (clocks == COUNT_BITS'(DECISION_LAST) && trim_en) begin
                if (decision == 3'd0) begin
                    sgn_word <= majority;
                    for (int c = 0; c < CHANNELS; c++)
                        mag_word[c] <= 5'b10000;
                    decision <= 3'd1;
                end else begin
                    for (int c = 0; c < CHANNELS; c++)
                        if (majority[c] != sgn_word[c])
                            mag_word[c] <= (mag_word[c] & ~trial) | (trial >> 1);
                        else
                            mag_word[c] <= mag_word[c] | (trial >> 1);

                    if (decision == 3'd5) begin
                        running   <= 1'b0;
                        armed     <= 1'b0;
                        half_word <= '1;
                        done      <= 1'b1;
                    end else begin
                        decision <= decision + 3'd1;
                    end
                end
            end
        end
    end

    // Asynchronous abort
    // The raw trim_en gates the outputs so that every DAC drops its trial bit without waiting
    // for the synchroniser. The registered words catch up two clocks later. The gate stays armed
    // after an abort, so the trial bit falls in the register while the gate still masks it and
    // no output can glitch when trig is valid again. Done disarms it while trim_en is high.
    wire abort = armed && !trim_en;

    assign sgn  = sgn_word;
    assign mag  = mag_word & ~{CHANNELS{trial & {5{abort}}}};
    assign half = half_word | {CHANNELS{abort}};

endmodule
