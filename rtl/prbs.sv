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
    // Every bit of the next word is a sum of the last 31 bits of the word before
    // it. The sums are found at elaboration, so each bit is one short XOR tree
    // instead of the 22 passes of the recurrence that the clock can't wait for.
    localparam int ORDER = 31;
    localparam int TAPS  = ORDER * (128 + ORDER);

    function automatic logic [TAPS-1:0] taps_of(input logic long);
        logic [TAPS-1:0] taps;
        taps = '0;
        for (int n = 0; n < 128 + ORDER; n++)
            if (n < ORDER)
                taps[ORDER*n + n] = 1'b1;
            else if (long)
                taps[ORDER*n +: ORDER] = taps[ORDER*(n-31) +: ORDER] ^ taps[ORDER*(n-28) +: ORDER];
            else
                taps[ORDER*n +: ORDER] = taps[ORDER*(n-7) +: ORDER] ^ taps[ORDER*(n-6) +: ORDER];
        return taps;
    endfunction

    localparam logic [TAPS-1:0] LONG_TAPS  = taps_of(1'b1);
    localparam logic [TAPS-1:0] SHORT_TAPS = taps_of(1'b0);

    logic [127:0] pattern;
    logic [127:0] long_next;
    logic [127:0] short_next;

    always_comb begin
        for (int k = 0; k < 128; k++) begin
            long_next[k]  = ^(LONG_TAPS[ORDER*(k+ORDER) +: ORDER] & pattern[127:97]);
            short_next[k] = ^(SHORT_TAPS[ORDER*(k+ORDER) +: ORDER] & pattern[127:97]);
        end
    end

    // The generator only runs in loopback.
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            pattern <= '1;
        else if (loopback)
            pattern <= order31 ? long_next : short_next;
    end

    // CHECKER
    // Each bit is checked against two earlier bits of the received stream,
    // so one wrong bit counts up to three times. The input is held at zero
    // while the checker is off, so it does not toggle.
    logic [127:0] checked;
    logic [30:0]  history;
    logic [158:0] stream;
    logic [127:0] wrong;
    logic [127:0] flagged;     // wrong, a word later

    assign checked = {128{check}} & (loopback ? pattern : data);
    assign stream  = {checked, history};
    assign wrong   = order31 ? stream[158:31] ^ stream[127:0] ^ stream[130:3]
                             : stream[158:31] ^ stream[151:24] ^ stream[152:25];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            flagged <= '0;
        end else begin
            history <= checked[127:97];
            flagged <= check ? wrong : '0;
        end
    end

    // ERROR COUNT
    // Sixteen-bit counts are taken a word after the check, paired into
    // quarters a word later, summed over the word a word after that and then
    // added to the count.
    logic [4:0] sums [8];

    always_comb begin
        for (int part = 0; part < 8; part++)
            sums[part] = 5'($countones(flagged[16*part +: 16]));
    end

    logic [4:0]  parts [8];
    logic [5:0]  quarter [4];
    logic [7:0]  word_errors;
    logic [16:0] total;
    logic [4:0]  warming;      // the first word after check rises has no history

    assign total = {1'b0, errors} + word_errors;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            for (int part = 0; part < 8; part++)
                parts[part] <= '0;
            for (int q = 0; q < 4; q++)
                quarter[q] <= '0;
            word_errors <= '0;
            warming     <= '0;
            errors      <= '0;
        end else if (!check) begin
            for (int part = 0; part < 8; part++)
                parts[part] <= '0;
            for (int q = 0; q < 4; q++)
                quarter[q] <= '0;
            word_errors <= '0;
            warming     <= '0;
            errors      <= '0;
        end else begin
            for (int part = 0; part < 8; part++)
                parts[part] <= sums[part];
            for (int q = 0; q < 4; q++)
                quarter[q] <= parts[2*q] + parts[2*q+1];
            word_errors <= quarter[0] + quarter[1] + quarter[2] + quarter[3];
            warming     <= {warming[3:0], 1'b1};
            if (warming[4])
                errors <= total[16] ? 16'hffff : total[15:0];
        end
    end

endmodule
