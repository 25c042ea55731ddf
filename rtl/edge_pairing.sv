// Pairs each edge sample of the word with its two neighbouring data bits, at a place chosen for each slot parity.
module edge_pairing (
    input  logic         clock,
    input  logic         reset_n,
    input  logic [135:0] word,          // as captured
    input  logic [5:0]   even_place,    // bit before the edge, counted from the first bit of the slot before
    input  logic [5:0]   odd_place,
    output logic [39:0]  fields,        // five bits a slot from the bit before the edge, at the place's multiple of four
    output logic [7:0]   left,
    output logic [7:0]   edge_bit,
    output logic [7:0]   right
);

    // HISTORY
    // An edge's neighbours reach from one slot before its own slot to one
    // slot after it. Slots 0 to 5 find them in this word and the last slot of
    // the previous one, so only the edges of slots 6 and 7 are held back by a
    // word, together with the last three slots of the previous word.
    logic [47:0]  previous;            // bits 80 to 127 of the previous word
    logic [1:0]   held_edges;          // the previous word's edges of slots 6 and 7
    logic [175:0] window;              // bit i lies i - 48 bits after this word's first bit
    logic [7:0]   edges;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            previous   <= '0;
            held_edges <= '0;
        end else begin
            previous   <= word[127:80];
            held_edges <= word[135:134];
        end
    end

    assign window = {word[127:0], previous};
    assign edges  = {held_edges, word[133:128]};

    // FIELDS
    // Each slot takes five bits from a multiple of four, so the search can try
    // four neighbouring places at once, and the place's two low bits pick the
    // pair afterwards.
    logic [3:0] even_group;
    logic [3:0] odd_group;
    logic [1:0] even_pick;
    logic [1:0] odd_pick;

    // A place past the last one, which the monitor never gives, reads as the last group.
    assign even_group = even_place[5:2] > 4'd11 ? 4'd11 : even_place[5:2];
    assign odd_group  = odd_place[5:2] > 4'd11 ? 4'd11 : odd_place[5:2];
    assign even_pick  = even_place[1:0];
    assign odd_pick   = odd_place[1:0];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fields   <= '0;
            edge_bit <= '0;
        end else begin
            for (int slot = 0; slot < 8; slot++)
                fields[5*slot +: 5] <= window[16*slot + 32 - (slot >= 6 ? 128 : 0)
                                              + 4*((slot % 2) ? odd_group : even_group) +: 5];
            edge_bit <= edges;
        end
    end

    // PAIRS
    always_comb begin
        for (int slot = 0; slot < 8; slot++) begin
            left[slot]  = fields[5*slot + ((slot % 2) ? odd_pick : even_pick)];
            right[slot] = fields[5*slot + ((slot % 2) ? odd_pick : even_pick) + 1];
        end
    end

endmodule
