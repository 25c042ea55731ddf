// Lock monitor: finds the place of the edge samples in the word for each slot parity.
module lock_monitor #(
    parameter int PAIRS       = 64,   // equal pairs counted at each place and parity
    parameter int MOST_MISSES = 8     // a best pair with more disagreements in either parity is no place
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
    output logic        misplaced     // and found no plausible place for a parity
);

    localparam int GROUPS    = 12;    // places 0 to 47, from one slot before the edge's slot to one after it
    localparam int PAIR_BITS = $clog2(PAIRS + 1);
    localparam int MISS_BITS = 4;     // saturates, far above MOST_MISSES

    // EQUAL PAIRS OF THIS WORD
    // Counter 4 * parity + offset follows place 4 * group + offset. Only the
    // pairs still missing from PAIRS are taken, in slot order, so every place
    // is judged on exactly PAIRS pairs.
    logic [7:0][PAIR_BITS-1:0] pairs_left;
    logic [7:0][MISS_BITS-1:0] misses;
    logic [7:0][PAIR_BITS-1:0] still_left;
    logic [7:0][MISS_BITS-1:0] still_missed;
    logic [39:0]               counted_fields;
    logic [7:0]                counted_edges;

    // The counters see the pairs only while they search, so they stay still
    // and draw no power in between.
    assign counted_fields = searching ? fields : '0;
    assign counted_edges  = searching ? edge_bit : '0;

    // {taken, missed} of one counter's slots
    function automatic logic [5:0] tally(input logic [39:0] bits, input logic [7:0] edges, input logic [2:0] room,
                                         input int parity, input int offset);
        logic [2:0] rank;
        logic [2:0] taken;
        logic [2:0] missed;
        logic       first;
        rank   = '0;
        taken  = '0;
        missed = '0;
        for (int index = 0; index < 4; index++) begin
            first = bits[5 * (2 * index + parity) + offset];
            if (first == bits[5 * (2 * index + parity) + offset + 1]) begin
                if (rank < room) begin
                    taken  = taken + 1'b1;
                    missed = missed + 3'(edges[2 * index + parity] != first);
                end
                rank = rank + 1'b1;
            end
        end
        return {taken, missed};
    endfunction

    for (genvar counter = 0; counter < 8; counter++) begin : counters
        logic [2:0]         room;
        logic [2:0]         taken;
        logic [2:0]         missed;
        logic [MISS_BITS:0] sum;

        assign room                  = pairs_left[counter] >= PAIR_BITS'(4) ? 3'd4 : 3'(pairs_left[counter]);
        assign {taken, missed}       = tally(counted_fields, counted_edges, room, counter / 4, counter % 4);
        assign sum                   = {1'b0, misses[counter]} + (MISS_BITS + 1)'(missed);
        assign still_left[counter]   = pairs_left[counter] - PAIR_BITS'(taken);
        assign still_missed[counter] = sum[MISS_BITS] ? '1 : sum[MISS_BITS-1:0];
    end

    // BEST PLACES
    // E0 follows an even bit and E1, one UI later in its own slot, the odd
    // bit after it, so the two parities are judged together: E0 at an even
    // place in one parity and E1 at the next place in the other. While the
    // proportional path holds a ring that is off by most of its reach, nearly
    // every edge sample at a transition takes the same side, and the place on
    // that side of the right one disagrees almost as rarely as the right one.
    // Every wrong pair also puts one parity on the other side or further off,
    // where about a quarter or more disagree. The fewest disagreements of the
    // two parities together win, and the first pair tried wins a tie.
    logic [MISS_BITS+1:0] best_score;         // one bit wider than a sum, so the first pair always wins
    logic [MISS_BITS-1:0] best_worst;         // the larger of the pair's two counts
    logic                 best_parity;        // slot parity of E0
    logic [5:0]           best_place;         // E0's place
    logic [MISS_BITS+1:0] next_score;
    logic [MISS_BITS-1:0] next_worst;
    logic                 next_parity;
    logic [5:0]           next_place;
    logic [MISS_BITS:0]   score;
    logic [MISS_BITS-1:0] e0_misses;
    logic [MISS_BITS-1:0] e1_misses;
    logic                 counted;

    always_comb begin
        next_score  = best_score;
        next_worst  = best_worst;
        next_parity = best_parity;
        next_place  = best_place;
        for (int pair = 0; pair < 4; pair++) begin
            e0_misses = misses[4 * (pair / 2) + 2 * (pair % 2)];
            e1_misses = misses[4 * (1 - pair / 2) + 2 * (pair % 2) + 1];
            score     = {1'b0, e0_misses} + {1'b0, e1_misses};
            if ({1'b0, score} < next_score) begin
                next_score  = {1'b0, score};
                next_worst  = e0_misses > e1_misses ? e0_misses : e1_misses;
                next_parity = 1'(pair / 2);
                next_place  = {group, 2'(2 * (pair % 2))};
            end
        end
    end

    assign counted = pairs_left == '0;

    // SEARCH
    // The pairing stage registers its fields, so the word after a change of
    // group still holds the old places and is skipped.
    logic armed;
    logic skip;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            armed       <= 1'b1;
            searching   <= 1'b0;
            skip        <= 1'b0;
            group       <= '0;
            pairs_left  <= '0;
            misses      <= '0;
            best_score  <= '1;
            best_worst  <= '0;
            best_parity <= 1'b0;
            best_place  <= '0;
            even_place  <= 6'd16;
            odd_place   <= 6'd17;
            placed      <= 1'b0;
            misplaced   <= 1'b0;
        end else if (!search) begin
            armed     <= 1'b1;
            searching <= 1'b0;
        end else if (armed) begin
            armed       <= 1'b0;
            searching   <= 1'b1;
            skip        <= 1'b1;
            group       <= '0;
            pairs_left  <= {8{PAIR_BITS'(PAIRS)}};
            misses      <= '0;
            best_score  <= '1;
            placed      <= 1'b0;
            misplaced   <= 1'b0;
        end else if (searching) begin
            if (skip) begin
                skip <= 1'b0;
            end else if (counted) begin
                best_score  <= next_score;
                best_worst  <= next_worst;
                best_parity <= next_parity;
                best_place  <= next_place;
                if (group == 4'(GROUPS - 1)) begin
                    searching  <= 1'b0;
                    placed     <= 1'b1;
                    misplaced  <= next_worst > MISS_BITS'(MOST_MISSES);
                    even_place <= next_parity ? next_place + 1'b1 : next_place;
                    odd_place  <= next_parity ? next_place : next_place + 1'b1;
                end else begin
                    group      <= group + 1'b1;
                    skip       <= 1'b1;
                    pairs_left <= {8{PAIR_BITS'(PAIRS)}};
                    misses     <= '0;
                end
            end else begin
                pairs_left <= still_left;
                misses     <= still_missed;
            end
        end
    end

endmodule
