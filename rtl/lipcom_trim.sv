`timescale 1ns/1ps

// This module sets the comparator trim word by successive approximation.
// A rising trim_en starts six decisions of 256 clocks, each a majority vote over the last 127
// clocks: first the sign with the DAC off, then magnitude bits 4 down to 0, each kept while the
// comparator keeps its sign. After the sixth decision half and done rise and the word is held.
// A fall of trim_en before then drops the bit under trial and raises half without waiting for a
// clock, and no decision commits after it.
module lipcom_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic       cmp,
    output logic       sgn,
    output logic [4:0] mag,
    output logic       half,
    output logic       done
);

    localparam int unsigned SETTLE_CLOCKS = 129;
    localparam int unsigned VOTE_MAJORITY = 64;

    // Input synchronisers
    logic [1:0] trim_en_sync;
    logic [1:0] cmp_sync;
    logic       trim_en_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_en_sync <= '0;
            cmp_sync     <= '0;
            trim_en_last <= 1'b0;
        end else begin
            trim_en_sync <= {trim_en_sync[0], trim_en};
            cmp_sync     <= {cmp_sync[0], cmp};
            trim_en_last <= trim_en_sync[1];
        end
    end

    wire start = trim_en_sync[1] && !trim_en_last;
    wire stop  = !trim_en_sync[1] && trim_en_last;

    // Search state
    logic       running;
    logic [2:0] decision;
    logic [7:0] clocks;
    logic [6:0] votes;
    logic       sgn_word;
    logic [4:0] mag_word;
    logic       half_word;

    logic [4:0] trial;
    always_comb begin
        trial = '0;
        if (running && decision != 3'd0)
            trial = 5'b10000 >> (decision - 3'd1);
    end

    wire [6:0] votes_total = votes + 7'(cmp_sync[1]);
    wire       majority    = votes_total >= 7'(VOTE_MAJORITY);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            decision  <= '0;
            clocks    <= '0;
            votes     <= '0;
            sgn_word  <= 1'b0;
            mag_word  <= '0;
            half_word <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            running   <= 1'b1;
            decision  <= '0;
            clocks    <= '0;
            votes     <= '0;
            sgn_word  <= 1'b0;
            mag_word  <= '0;
            half_word <= 1'b0;
            done      <= 1'b0;
        end else if (running && stop) begin
            running   <= 1'b0;
            mag_word  <= mag_word & ~trial;
            half_word <= 1'b1;
        end else if (running) begin
            clocks <= clocks + 8'd1;
            if (clocks >= 8'(SETTLE_CLOCKS))
                votes <= votes_total;

            if (clocks == 8'd255)
                votes <= '0;

            // Decision
            // The raw trim_en gates the commit. Through the synchroniser a fall in the last two
            // clocks of a decision would let it land after the fall, up to 2 us later at 1 MHz,
            // when the output gate no longer masks trig. A fall inside the setup and hold window
            // of the deciding edge may land part of the decision and not the rest, but only at
            // that edge, within the mask. Nothing moves the word after it, and a new search
            // starts from reset values. A low pulse too short for the synchroniser repeats the
            // decision.
            if (clocks == 8'd255 && trim_en) begin
                if (decision == 3'd0) begin
                    sgn_word <= majority;
                    mag_word <= 5'b10000;
                    decision <= 3'd1;
                end else begin
                    if (majority != sgn_word)
                        mag_word <= (mag_word & ~trial) | (trial >> 1);
                    else
                        mag_word <= mag_word | (trial >> 1);

                    if (decision == 3'd5) begin
                        running   <= 1'b0;
                        half_word <= 1'b1;
                        done      <= 1'b1;
                    end else begin
                        decision <= decision + 3'd1;
                    end
                end
            end
        end
    end

    // Asynchronous abort
    // The raw trim_en gates the outputs so that the DAC drops the trial bit without waiting
    // for the synchroniser. The registered word catches up two clocks later.
    wire abort = running && !trim_en;

    assign sgn  = sgn_word;
    assign mag  = mag_word & ~(trial & {5{abort}});
    assign half = half_word || abort;

endmodule
