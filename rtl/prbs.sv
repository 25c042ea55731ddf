// PRBS7 and PRBS31 word generator and self-synchronising checker.
module prbs (
    input  logic         clock,
    input  logic         reset_n,
    input  logic [127:0] data,        // bit 0 earliest
    input  logic         order31,     // low for PRBS7
    input  logic         loopback,    // check the generator's own word
    input  logic         check,       // low clears the error count
    output logic [15:0]  errors
);

    // Both sequences follow bit[n] = bit[n - order] ^ bit[n - tap], that is
    // x^31 + x^28 + 1 and x^7 + x^6 + 1. In a stream that holds the last 31
    // bits of the previous word below the new word, bit n of the new word
    // sits at n + 31.

    // GENERATOR
    logic [127:0] pattern;

    // Each pass fixes at least six more bits, so 22 passes settle the word.
    function automatic logic [127:0] successor(input logic [127:0] previous, input logic long);
        logic [127:0] following;
        logic [158:0] grown;
        following = '0;
        for (int pass = 0; pass < 22; pass++) begin
            grown     = {following, previous[127:97]};
            following = long ? grown[127:0] ^ grown[130:3] : grown[151:24] ^ grown[152:25];
        end
        return following;
    endfunction

    // The generator only runs in loopback.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            pattern <= '1;
        else if (loopback)
            pattern <= successor(pattern, order31);
    end

    // CHECKER
    // Each bit is checked against two earlier bits of the received stream,
    // so one wrong bit counts up to three times. The input is held at zero
    // while the checker is off, so it does not toggle.
    logic [127:0] checked;
    logic [30:0]  history;
    logic [158:0] stream;
    logic [127:0] wrong;

    assign checked = {128{check}} & (loopback ? pattern : data);
    assign stream  = {checked, history};
    assign wrong   = order31 ? stream[158:31] ^ stream[127:0] ^ stream[130:3]
                             : stream[158:31] ^ stream[151:24] ^ stream[152:25];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            history <= '0;
        else
            history <= checked[127:97];
    end

    // ERROR COUNT
    // Quarters are counted first and summed a cycle later.
    logic [5:0] sums [4];

    always_comb begin
        for (int q = 0; q < 4; q++)
            sums[q] = 6'($countones(wrong[32*q +: 32]));
    end

    logic [5:0]  quarter [4];
    logic [16:0] total;
    logic [1:0]  warming;      // the first word after check rises has no history

    assign total = {1'b0, errors} + quarter[0] + quarter[1] + quarter[2] + quarter[3];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            for (int q = 0; q < 4; q++)
                quarter[q] <= '0;
            warming  <= '0;
            errors   <= '0;
        end else if (!check) begin
            for (int q = 0; q < 4; q++)
                quarter[q] <= '0;
            warming  <= '0;
            errors   <= '0;
        end else begin
            for (int q = 0; q < 4; q++)
                quarter[q] <= sums[q];
            warming <= {warming[0], 1'b1};
            if (warming[1])
                errors <= total[16] ? 16'hffff : total[15:0];
        end
    end

endmodule
