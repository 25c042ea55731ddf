// Logic of one receiver lane: training sequencer, edge place search, clock recovery integral path, offset loop and PRBS checker.
module lane_logic (
    input  logic         clk_ref,          // 125 MHz reference
    input  logic         rst_n,
    input  logic         clk_word,         // ring / 64
    input  logic [135:0] word,             // 128 data bits, bit 0 earliest, then the edge sample of each slot

    output logic [4:0]   band,
    output logic [7:0]   fine,
    output logic [5:0]   os,               // signed offset DAC code
    output logic         locked,
    output logic         alarm,

    input  logic [3:0]   reg_address,
    input  logic         reg_write,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data
);

    // CLOCKS AND RESETS
    // The word domain runs on the falling edge of clk_word, half a word
    // period after the deserialiser launches the word.
    logic word_clock;
    logic ref_reset_n;
    logic word_reset_n;

    assign word_clock = ~clk_word;

    reset_sync ref_reset (.clock(clk_ref), .reset_n(rst_n), .synced_n(ref_reset_n));
    reset_sync word_reset (.clock(word_clock), .reset_n(rst_n), .synced_n(word_reset_n));

    // WORD CAPTURE
    logic [135:0] captured;

    always_ff @(posedge word_clock or negedge word_reset_n) begin
        if (!word_reset_n)
            captured <= '0;
        else
            captured <= word;
    end

    // REGISTERS
    logic        restart;
    logic        clear_flags;
    logic        order31;
    logic        loopback;
    logic        band_override;
    logic        fine_override;
    logic        offset_override;
    logic        offset_tracking;
    logic [4:0]  override_band;
    logic [7:0]  override_fine;
    logic [5:0]  override_offset;
    logic [11:0] target;
    logic [3:0]  tolerance;
    logic [7:0]  window_low;
    logic [7:0]  window_high;
    logic [3:0]  integral_gain;
    logic [7:0]  offset_threshold;
    logic [7:0]  band_patience;
    logic [7:0]  fine_patience;
    logic [7:0]  lock_patience;
    logic [7:0]  offset_patience;
    logic [7:0]  most_decisions;
    logic [11:0] least_count;
    logic [11:0] most_count;

    // SEQUENCER SIGNALS
    logic        measure;
    logic        counted;
    logic [11:0] count;
    logic        implausible;
    logic [4:0]  search_band;
    logic [7:0]  search_fine;
    logic        fine_from_loop;
    logic        integral_on;
    logic        offset_on;
    logic        offset_search;
    logic        place_search;
    logic        searched;
    logic        checking;
    logic [2:0]  step;
    logic [6:0]  flags;

    // EXCHANGE BUNDLES
    localparam int COMMAND = 36;
    localparam int STATUS  = 50;

    logic [COMMAND-1:0] command;
    logic [COMMAND-1:0] word_command;
    logic [STATUS-1:0]  word_status;
    logic [STATUS-1:0]  status;
    logic               exchanged;
    logic               stalled;

    logic              word_integral_on;
    logic [7:0]        word_load;
    logic [3:0]        word_gain;
    logic              word_offset_run;
    logic              word_offset_hold;
    logic              word_offset_search;
    logic [7:0]        word_threshold;
    logic [7:0]        word_most_decisions;
    logic              word_order31;
    logic              word_loopback;
    logic              word_checking;
    logic              word_place_search;

    logic [7:0]        loop_fine;
    logic signed [5:0] loop_offset;
    logic [7:0]        decisions;
    logic              settled;
    logic              approximated;
    logic              rail;
    logic              exhausted;
    logic [15:0]       errors;
    logic [5:0]        even_place;
    logic [5:0]        odd_place;
    logic              placed;
    logic              misplaced;

    logic [7:0]        reported_fine;
    logic [7:0]        reported_decisions;
    logic              reported_settled;
    logic              reported_approximated;
    logic              reported_rail;
    logic              reported_exhausted;
    logic [15:0]       reported_errors;
    logic [5:0]        reported_even_place;
    logic [5:0]        reported_odd_place;
    logic              reported_placed;
    logic              reported_misplaced;

    assign command = {integral_on, search_fine, integral_gain, offset_on, step == 3'd5 && !offset_tracking,
                      offset_search, offset_threshold, most_decisions, order31, loopback, checking, place_search};
    assign {word_integral_on, word_load, word_gain, word_offset_run, word_offset_hold, word_offset_search,
            word_threshold, word_most_decisions, word_order31, word_loopback, word_checking,
            word_place_search} = word_command;

    assign word_status = {loop_fine, decisions, settled, approximated, rail, exhausted, errors,
                          even_place, odd_place, placed, misplaced};
    assign {reported_fine, reported_decisions, reported_settled, reported_approximated, reported_rail,
            reported_exhausted, reported_errors, reported_even_place, reported_odd_place, reported_placed,
            reported_misplaced} = status;

    regs registers (
        .clk_ref(clk_ref), .reset_n(ref_reset_n),
        .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
        .restart(restart), .clear_flags(clear_flags), .order31(order31), .loopback(loopback),
        .band_override(band_override), .fine_override(fine_override), .offset_override(offset_override),
        .offset_tracking(offset_tracking), .override_band(override_band), .override_fine(override_fine),
        .override_offset(override_offset), .target(target), .tolerance(tolerance),
        .window_low(window_low), .window_high(window_high), .integral_gain(integral_gain),
        .offset_threshold(offset_threshold), .band_patience(band_patience), .fine_patience(fine_patience),
        .lock_patience(lock_patience), .offset_patience(offset_patience), .most_decisions(most_decisions),
        .least_count(least_count), .most_count(most_count),
        .step(step), .flags(flags), .searched(searched), .offset_rail(reported_rail), .band(band), .fine(fine), .offset(os),
        .decisions(reported_decisions), .count(count), .errors(reported_errors),
        .even_place(reported_even_place), .odd_place(reported_odd_place), .placed(reported_placed),
        .misplaced(reported_misplaced)
    );

    sequencer control (
        .clk_ref(clk_ref), .reset_n(ref_reset_n), .restart(restart), .clear_flags(clear_flags),
        .target(target), .tolerance(tolerance), .window_low(window_low), .window_high(window_high),
        .band_patience(band_patience), .fine_patience(fine_patience), .lock_patience(lock_patience),
        .offset_patience(offset_patience),
        .measure(measure), .counted(counted), .count(count), .implausible(implausible),
        .exchanged(exchanged), .stalled(stalled), .loop_fine(reported_fine),
        .offset_settled(reported_settled), .offset_approximated(reported_approximated),
        .offset_failed(reported_rail || reported_exhausted),
        .placed(reported_placed), .misplaced(reported_misplaced), .place_search(place_search),
        .band(search_band), .fine(search_fine), .fine_from_loop(fine_from_loop),
        .integral_on(integral_on), .offset_on(offset_on), .offset_search(offset_search), .searched(searched),
        .checking(checking), .step(step), .flags(flags)
    );

    freq_counter counter (
        .clk_ref(clk_ref), .ref_reset_n(ref_reset_n), .word_clock(word_clock), .word_reset_n(word_reset_n),
        .start(measure), .least(least_count), .most(most_count),
        .busy(), .done(counted), .count(count), .implausible(implausible)
    );

    cdc_exchange #(.COMMAND(COMMAND), .STATUS(STATUS)) exchange (
        .clk_ref(clk_ref), .ref_reset_n(ref_reset_n), .word_clock(word_clock), .word_reset_n(word_reset_n),
        .command(command), .word_command(word_command), .word_status(word_status), .status(status),
        .done(exchanged), .stalled(stalled)
    );

    // EDGE PLACES
    // While the monitor searches, both parities take the four places under trial.
    logic [39:0] fields;
    logic [7:0]  left;
    logic [7:0]  edge_bit;
    logic [7:0]  right;
    logic        place_trial;
    logic [3:0]  trial_group;

    edge_pairing pairing (
        .clock(word_clock), .reset_n(word_reset_n), .word(captured),
        .even_place(place_trial ? {trial_group, 2'b00} : even_place),
        .odd_place(place_trial ? {trial_group, 2'b00} : odd_place),
        .fields(fields), .left(left), .edge_bit(edge_bit), .right(right)
    );

    lock_monitor monitor (
        .clock(word_clock), .reset_n(word_reset_n), .search(word_place_search), .fields(fields),
        .edge_bit(edge_bit), .searching(place_trial), .group(trial_group), .even_place(even_place),
        .odd_place(odd_place), .placed(placed), .misplaced(misplaced)
    );

    // WORD DOMAIN LOOPS
    cdr_integral integral (
        .clock(word_clock), .reset_n(word_reset_n),
        .left(left), .edge_bit(edge_bit), .right(right),
        .enable(word_integral_on), .load(word_load), .gain(word_gain), .fine(loop_fine)
    );

    offset_loop offset (
        .clock(word_clock), .reset_n(word_reset_n),
        .left(left), .edge_bit(edge_bit), .right(right),
        .run(word_offset_run), .hold(word_offset_hold), .search(word_offset_search), .threshold(word_threshold),
        .most_decisions(word_most_decisions), .code(loop_offset), .decisions(decisions),
        .settled(settled), .approximated(approximated), .rail(rail), .exhausted(exhausted)
    );

    prbs pattern_check (
        .clock(word_clock), .reset_n(word_reset_n), .data(captured[127:0]), .order31(word_order31),
        .loopback(word_loopback), .check(word_checking || word_loopback), .errors(errors)
    );

    // CODES
    // The fine code passes to the integral path only when both hold the same
    // value, so the switch does not glitch the ring.
    assign band   = band_override ? override_band : search_band;
    assign fine   = fine_override ? override_fine : (fine_from_loop ? loop_fine : search_fine);
    assign os     = offset_override ? override_offset : loop_offset;
    assign locked = step == 3'd5;
    assign alarm  = |flags[4:0] || flags[6];

endmodule
