// Lock monitor: finds the place of the edge samples in the word for each slot parity.
module lock_monitor #(
    parameter int PAIRS       = 128,  // equal pairs counted for each candidate, both parities together
    parameter int MOST_MISSES = 16    // the best candidate with more disagreements is no place
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        search,       // a rise starts a search, and its result is kept after it falls
    input  logic [39:0] fields,       // from the pairing stage, five bits a slot
    input  logic [7:0]  edge_bit,
    output logic        searching,
    output logic [3:0]  group,        // four places under trial while searching
    output logic [5:0]  even_place,
    output logic [5:0]  odd_place,
    output logic        placed,       // the last search has ended
    output logic        misplaced     // and found no plausible place
);

    localparam int GROUPS    = 12;    // places 0 to 47, from one slot before the edge's slot to one after it
    localparam int PAIR_BITS = $clog2(PAIRS + 1);
    localparam int MISS_BITS = 5;     // saturates, far above MOST_MISSES

    // CANDIDATES
    // E0 follows an even bit and E1, one UI later in its own slot, the odd
    // bit after it, so both parities are judged together. A group of four
    // places holds four candidates: E0 in the even or in the odd slots, at the
    // group's first or third place, and E1 at the next place in the other
    // slots. While the proportional path holds a ring that is off by most of
    // its reach, nearly every edge sample at a transition takes the same
    // side, and the place on that side of the right one disagrees almost as
    // rarely as the right one. Every wrong candidate also puts one parity on
    // the other side or further off, where about a quarter or more disagree.
    logic [3:0][7:0] equal;
    logic [3:0][7:0] differ;
    logic [39:0]     counted_fields;
    logic [7:0]      counted_edges;

    // The counters see the pairs only while they search, so they stay still
    // and draw no power in between.
    assign counted_fields = searching ? fields : '0;
    assign counted_edges  = searching ? edge_bit : '0;

    for (genvar candidate = 0; candidate < 4; candidate++) begin : candidates
        for (genvar slot = 0; slot < 8; slot++) begin : slots
            localparam int BIT = 5 * slot + 2 * (candidate % 2) + ((slot % 2 == candidate / 2) ? 0 : 1);

            assign equal[candidate][slot]  = counted_fields[BIT] == counted_fields[BIT + 1];
            assign differ[candidate][slot] = equal[candidate][slot] && counted_edges[slot] != counted_fields[BIT];
        end
    end

    // EQUAL PAIRS OF THIS WORD
    // Each candidate counts its equal pairs down from PAIRS and the edges
    // among them that differ. The word that completes the count is taken
    // whole, so a candidate is judged on PAIRS to PAIRS + 7 pairs.
    logic [3:0][PAIR_BITS-1:0] pairs_left;
    logic [3:0][MISS_BITS-1:0] misses;
    logic [3:0][PAIR_BITS-1:0] still_left;
    logic [3:0][MISS_BITS-1:0] still_missed;

    for (genvar candidate = 0; candidate < 4; candidate++) begin : counters
        logic [3:0]         taken;
        logic [3:0]         missed;
        logic [MISS_BITS:0] sum;

        assign taken                   = 4'($countones(equal[candidate]));
        assign missed                  = 4'($countones(differ[candidate]));
        assign sum                     = {1'b0, misses[candidate]} + (MISS_BITS + 1)'(missed);
        assign still_left[candidate]   = pairs_left[candidate] > PAIR_BITS'(taken)
                                         ? pairs_left[candidate] - PAIR_BITS'(taken) : '0;
        assign still_missed[candidate] = pairs_left[candidate] == '0 ? misses[candidate]
                                         : sum[MISS_BITS] ? '1 : sum[MISS_BITS-1:0];
    end

    // BEST CANDIDATE
    // The group's four candidates are compared in pairs and the winner is
    // registered, and a word later it meets the best so far, so neither word
    // holds more than two comparisons. The fewest disagreements win, and the
    // first candidate tried wins a tie.
    logic [MISS_BITS-1:0] winner_misses;
    logic [1:0]           winner;
    logic [1:0]           first_half;
    logic [1:0]           second_half;
    logic [1:0]           group_winner;
    logic [MISS_BITS:0]   best_misses;        // one bit wider, so the first winner always wins
    logic                 best_parity;        // slot parity of E0
    logic [5:0]           best_place;         // E0's place
    logic                 better;
    logic [MISS_BITS:0]   next_misses;
    logic                 next_parity;
    logic [5:0]           next_place;
    logic                 counted;
    logic                 judging;

    assign first_half   = misses[1] < misses[0] ? 2'd1 : 2'd0;
    assign second_half  = misses[3] < misses[2] ? 2'd3 : 2'd2;
    assign group_winner = misses[second_half] < misses[first_half] ? second_half : first_half;

    assign better      = {1'b0, winner_misses} < best_misses;
    assign next_misses = better ? {1'b0, winner_misses} : best_misses;
    assign next_parity = better ? winner[1] : best_parity;
    assign next_place  = better ? {group, winner[0], 1'b0} : best_place;
    assign counted     = pairs_left == '0;

    // SEARCH
    // The pairing stage registers its fields, so the word after a change of
    // group still holds the old places and is skipped. E0's place is even, so
    // E1's is E0's with its lowest bit set.
    logic armed;
    logic skip;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            armed         <= 1'b1;
            searching     <= 1'b0;
            skip          <= 1'b0;
            judging       <= 1'b0;
            group         <= '0;
            pairs_left    <= '0;
            misses        <= '0;
            winner_misses <= '0;
            winner        <= '0;
            best_misses   <= '1;
            best_parity   <= 1'b0;
            best_place    <= '0;
            even_place    <= 6'd16;
            odd_place     <= 6'd17;
            placed        <= 1'b0;
            misplaced     <= 1'b0;
        end else if (!search) begin
            armed     <= 1'b1;
            searching <= 1'b0;
            judging   <= 1'b0;
        end else if (armed) begin
            armed       <= 1'b0;
            searching   <= 1'b1;
            skip        <= 1'b1;
            judging     <= 1'b0;
            group       <= '0;
            pairs_left  <= {4{PAIR_BITS'(PAIRS)}};
            misses      <= '0;
            best_misses <= '1;
            placed      <= 1'b0;
            misplaced   <= 1'b0;
        end else if (searching) begin
            if (skip) begin
                skip <= 1'b0;
            end else if (judging) begin
                judging     <= 1'b0;
                best_misses <= next_misses;
                best_parity <= next_parity;
                best_place  <= next_place;
                if (group == 4'(GROUPS - 1)) begin
                    searching  <= 1'b0;
                    placed     <= 1'b1;
                    misplaced  <= next_misses > (MISS_BITS + 1)'(MOST_MISSES);
                    even_place <= next_parity ? {next_place[5:1], 1'b1} : next_place;
                    odd_place  <= next_parity ? next_place : {next_place[5:1], 1'b1};
                end else begin
                    group      <= group + 1'b1;
                    skip       <= 1'b1;
                    pairs_left <= {4{PAIR_BITS'(PAIRS)}};
                    misses     <= '0;
                end
            end else if (counted) begin
                judging       <= 1'b1;
                winner_misses <= misses[group_winner];
                winner        <= group_winner;
            end else begin
                pairs_left <= still_left;
                misses     <= still_missed;
            end
        end
    end

endmodule
