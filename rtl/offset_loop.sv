// Offset loop that steps the DAC until edge samples at transitions split evenly.
module offset_loop #(
    parameter int SAMPLES = 2048      // transitions of each direction in one decision
) (
    input  logic              clock,
    input  logic              reset_n,
    input  logic [7:0]        left,
    input  logic [7:0]        edge_bit,
    input  logic [7:0]        right,
    input  logic              run,            // low clears the loop to code 0
    input  logic              hold,           // high keeps the code and counts nothing
    input  logic              search,         // stop after the successive approximation
    input  logic [7:0]        threshold,      // lean in ones beyond half the count
    input  logic [7:0]        most_decisions, // before the loop settles
    output logic signed [5:0] code,
    output logic [7:0]        decisions,
    output logic              settled,
    output logic              approximated,
    output logic              rail,
    output logic              exhausted
);

    localparam int COUNT = $clog2(SAMPLES) + 1;

    // TRANSITIONS OF THIS WORD
    // The counts of each word are registered ahead of the sums, so a word
    // counts toward the decision one word after it arrives.
    logic [7:0] rising;
    logic [7:0] falling;
    logic [3:0] rising_count;
    logic [3:0] rising_ones;
    logic [3:0] falling_count;
    logic [3:0] falling_ones;

    assign rising  = ~left & right;
    assign falling = left & ~right;

    // DATA BALANCE
    // Ahead of phase lock an offset past the DAC's range closes the eye, and the
    // few transitions left can lean the edge samples either way. The ones of the
    // data samples still follow the offset's sign under PRBS, so a search steps
    // on their share instead.
    logic [3:0] word_ones;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            word_ones     <= '0;
            rising_count  <= '0;
            rising_ones   <= '0;
            falling_count <= '0;
            falling_ones  <= '0;
        end else begin
            word_ones     <= 4'($countones(left));
            rising_count  <= 4'($countones(rising));
            rising_ones   <= 4'($countones(rising & edge_bit));
            falling_count <= 4'($countones(falling));
            falling_ones  <= 4'($countones(falling & edge_bit));
        end
    end

    // COUNTS OF EACH DIRECTION
    // A direction stops counting at SAMPLES, so traffic that shows the
    // decimator one direction only never reaches a decision.
    logic [COUNT-1:0] rise_total;
    logic [COUNT-1:0] rise_ones;
    logic [COUNT-1:0] fall_total;
    logic [COUNT-1:0] fall_ones;
    logic             rise_full;
    logic             fall_full;
    logic             decide;

    logic [COUNT+5:0] data_total;
    logic [COUNT+5:0] data_ones;
    logic             data_full;

    assign data_full = data_total[COUNT+5];
    assign rise_full = rise_total >= SAMPLES;
    assign fall_full = fall_total >= SAMPLES;
    assign decide    = rise_full && fall_full;

    // LEANS
    // Twice the ones less the count, so a count that overshoots SAMPLES by a
    // few transitions needs no division.
    logic signed [COUNT+1:0] rise_lean;
    logic signed [COUNT+1:0] fall_lean;
    logic signed [COUNT+1:0] limit;
    logic                    both_high;
    logic                    both_low;
    logic                    total_high;
    logic                    ones_high;

    assign rise_lean  = $signed({1'b0, rise_ones, 1'b0}) - $signed({2'b00, rise_total});
    assign fall_lean  = $signed({1'b0, fall_ones, 1'b0}) - $signed({2'b00, fall_total});
    assign limit      = $signed({{(COUNT - 8){1'b0}}, threshold, 1'b0});
    assign both_high  = (rise_lean > limit) && (fall_lean > limit);
    assign both_low   = (rise_lean < -limit) && (fall_lean < -limit);
    assign ones_high  = {data_ones, 1'b0} > {1'b0, data_total};

    // STEPS
    // The first five decisions halve a step from 16 on the sign of the whole
    // lean. Later decisions step by one only when both directions lean the
    // same way, because ISI leans rising and falling transitions apart.
    logic [4:0] stride;
    logic       quiet;        // the last decision held
    logic       frozen;

    assign frozen       = rail || exhausted || hold || (search && stride == 0);
    assign approximated = stride == 0;

    // REVERSED DAC
    // The first step of 16 codes must shrink the sum of the leans. A sum grown
    // by more than four times the limit means a DAC of the wrong sign, so the
    // code goes to the rail it was heading for before the later steps walk it
    // into an offset that closes the eye and leaves the leans meaningless.
    // The check is left out of a search ahead of phase lock, because there the
    // eye is closed at code 0 and a working DAC grows the sum as it opens it.
    logic signed [COUNT+2:0] total;
    logic signed [COUNT+2:0] first_total;
    logic signed [COUNT+3:0] growth;
    logic signed [COUNT+3:0] margin;
    logic                    reversed;

    // VERDICT
    // A decision takes three words: the leans and their comparisons are held
    // as the counts close, their sum a word later and the reversal check a
    // word after that, so no word period holds more than one sum and one
    // comparison. Each stage loads only for a decision and holds until the next.
    logic                    closing;
    logic                    judging;
    logic                    weighing;
    logic signed [COUNT+1:0] closed_rise_lean;
    logic signed [COUNT+1:0] closed_fall_lean;
    logic                    closed_high;
    logic                    closed_low;
    logic                    closed_ones_high;
    logic                    judged_total_high;
    logic signed [COUNT+2:0] judged_total;
    logic                    judged_reversed;

    assign total      = (COUNT+3)'(closed_rise_lean) + (COUNT+3)'(closed_fall_lean);
    assign total_high = total > 0;
    assign growth     = code[5] ? (COUNT+4)'(judged_total) - (COUNT+4)'(first_total)
                                : (COUNT+4)'(first_total) - (COUNT+4)'(judged_total);
    assign margin     = $signed({{(COUNT - 7){1'b0}}, threshold, 3'b000});
    assign reversed   = !search && stride == 5'd8 && growth > margin;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code              <= '0;
            decisions         <= '0;
            settled           <= 1'b0;
            rail              <= 1'b0;
            exhausted         <= 1'b0;
            stride            <= 5'd16;
            quiet             <= 1'b0;
            first_total       <= '0;
            rise_total        <= '0;
            rise_ones         <= '0;
            fall_total        <= '0;
            fall_ones         <= '0;
            data_total        <= '0;
            data_ones         <= '0;
            closing           <= 1'b0;
            judging           <= 1'b0;
            weighing          <= 1'b0;
            closed_rise_lean  <= '0;
            closed_fall_lean  <= '0;
            closed_high       <= 1'b0;
            closed_low        <= 1'b0;
            closed_ones_high  <= 1'b0;
            judged_total_high <= 1'b0;
            judged_total      <= '0;
            judged_reversed   <= 1'b0;
        end else if (!run) begin
            code              <= '0;
            decisions         <= '0;
            settled           <= 1'b0;
            rail              <= 1'b0;
            exhausted         <= 1'b0;
            stride            <= 5'd16;
            quiet             <= 1'b0;
            first_total       <= '0;
            rise_total        <= '0;
            rise_ones         <= '0;
            fall_total        <= '0;
            fall_ones         <= '0;
            data_total        <= '0;
            data_ones         <= '0;
            closing           <= 1'b0;
            judging           <= 1'b0;
            weighing          <= 1'b0;
            closed_rise_lean  <= '0;
            closed_fall_lean  <= '0;
            closed_high       <= 1'b0;
            closed_low        <= 1'b0;
            closed_ones_high  <= 1'b0;
            judged_total_high <= 1'b0;
            judged_total      <= '0;
            judged_reversed   <= 1'b0;
        end else begin
            // COUNTING
            if (frozen || decide) begin
                rise_total <= '0;
                rise_ones  <= '0;
                fall_total <= '0;
                fall_ones  <= '0;
                data_total <= '0;
                data_ones  <= '0;
            end else begin
                if (!data_full) begin
                    data_total <= data_total + 8;
                    data_ones  <= data_ones + word_ones;
                end
                if (!rise_full) begin
                    rise_total <= rise_total + rising_count;
                    rise_ones  <= rise_ones + rising_ones;
                end
                if (!fall_full) begin
                    fall_total <= fall_total + falling_count;
                    fall_ones  <= fall_ones + falling_ones;
                end
            end

            // VERDICT STAGES
            closing  <= decide && !frozen;
            judging  <= closing;
            weighing <= judging;
            if (decide) begin
                closed_rise_lean <= rise_lean;
                closed_fall_lean <= fall_lean;
                closed_high      <= both_high;
                closed_low       <= both_low;
                closed_ones_high <= ones_high;
            end
            if (closing) begin
                judged_total      <= total;
                judged_total_high <= total_high;
            end
            if (judging)
                judged_reversed <= reversed;

            // DECISION
            if (weighing && !frozen) begin
                if (!settled)
                    decisions <= decisions + 1'b1;
                if (!settled && decisions + 1'b1 >= most_decisions)
                    exhausted <= 1'b1;
                if (stride == 5'd16)
                    first_total <= judged_total;
                if (judged_reversed) begin
                    rail   <= 1'b1;
                    code   <= code[5] ? -6'sd32 : 6'sd31;
                    stride <= '0;
                end else if (stride != 0) begin
                    if (search ? closed_ones_high : judged_total_high)
                        code <= code - $signed({1'b0, stride});
                    else
                        code <= code + $signed({1'b0, stride});
                    stride <= stride >> 1;
                end else if (closed_high) begin
                    quiet <= 1'b0;
                    if (code == -6'sd32)
                        rail <= 1'b1;
                    else
                        code <= code - 1'b1;
                end else if (closed_low) begin
                    quiet <= 1'b0;
                    if (code == 6'sd31)
                        rail <= 1'b1;
                    else
                        code <= code + 1'b1;
                end else begin
                    quiet <= 1'b1;
                    if (quiet)
                        settled <= 1'b1;
                end
            end
        end
    end

endmodule
