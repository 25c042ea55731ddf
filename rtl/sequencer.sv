// Training sequencer on clk_ref, with a time-out on every step.
module sequencer (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        clear_flags,

    // SETTINGS
    input  logic [11:0] target,           // count of a 8 GHz ring
    input  logic [3:0]  tolerance,        // counts off target at phase lock
    input  logic [7:0]  window_low,       // central window of the fine code
    input  logic [7:0]  window_high,
    input  logic [7:0]  band_patience,    // time-outs in units of 1024 cycles
    input  logic [7:0]  fine_patience,
    input  logic [7:0]  lock_patience,
    input  logic [7:0]  offset_patience,

    // FREQUENCY COUNTER
    output logic        measure,
    input  logic        counted,
    input  logic [11:0] count,
    input  logic        implausible,

    // WORD CLOCK SIDE
    input  logic        exchanged,
    input  logic        stalled,
    input  logic [7:0]  loop_fine,
    input  logic        offset_settled,
    input  logic        offset_approximated,
    input  logic        offset_failed,
    input  logic        placed,
    input  logic        misplaced,

    // CODES AND LOOPS
    output logic [4:0]  band,
    output logic [7:0]  fine,
    output logic        fine_from_loop,
    output logic        integral_on,
    output logic        offset_on,
    output logic        offset_search,    // successive approximation only, ahead of phase lock
    output logic        place_search,
    output logic        searched,
    output logic        checking,
    output logic [2:0]  step,
    output logic [6:0]  flags             // place miss, window_miss, offset, lock, fine, band time-outs, dead clock
);

    localparam logic [2:0] RESET = 3'd0, BAND = 3'd1, FINE = 3'd2, LOCK = 3'd3, OFFSET = 3'd4,
                           TRACK = 3'd5, HALT = 3'd6, SEARCH = 3'd7;
    localparam logic [2:0] WAIT = 3'd0, SETTLE = 3'd1, COUNT = 3'd2, CHOOSE = 3'd3, PLACE = 3'd4;
    localparam logic [8:0] WINDOW_SETTLE = 9'd15;    // codes reach the ring in a few ns
    localparam logic [8:0] LOCK_SETTLE = 9'd511;     // about 4 us for the integral path to pull in

    localparam int DEAD_CLOCK = 0, BAND_TIMEOUT = 1, FINE_TIMEOUT = 2, LOCK_TIMEOUT = 3,
                   OFFSET_TIMEOUT = 4, WINDOW_MISS = 5, PLACE_MISS = 6;

    logic [2:0]  phase;
    logic [8:0]  settle;
    logic [2:0]  position;           // bit under trial
    logic [7:0]  result;
    logic [7:0]  trial;
    logic [11:0] fast_count;
    logic [11:0] slow_count;
    logic [7:0]  fast_code;
    logic [7:0]  slow_code;
    logic        have_fast;
    logic        have_slow;
    logic        retry;
    logic        decided;            // the window check is done
    logic [4:0]  first_band;
    logic [7:0]  first_fine;
    logic [1:0]  exchanges;
    logic [9:0]  prescale;
    logic [7:0]  units;
    logic        located;            // the edge's places are found in this training
    logic        relocating;         // the place search runs a second time

    // WINDOW RESULT
    logic       fast;
    logic       keep;
    logic [7:0] kept;
    logic [7:0] next_trial;

    assign fast       = count > target;
    assign keep       = (step == BAND) ? fast : !fast;
    assign kept       = keep ? trial : result;
    assign next_trial = kept | (8'd1 << (position - 1'b1));

    // BRACKET CHOICE
    // The nearer of the last fast and last slow trials, which are the two
    // neighbours around the target.
    logic [11:0] fast_distance;
    logic [11:0] slow_distance;
    logic [7:0]  chosen;

    assign fast_distance = fast_count - target;
    assign slow_distance = target - slow_count;

    always_comb begin
        if (!have_slow)
            chosen = (step == BAND) ? result : 8'd0;
        else if (!have_fast)
            chosen = (step == BAND) ? 8'd0 : result;
        else if (step == BAND)
            chosen = (fast_distance <= slow_distance) ? fast_code : slow_code;
        else
            chosen = (slow_distance <= fast_distance) ? slow_code : fast_code;
    end

    // CENTRAL WINDOW
    logic       centred;
    logic [7:0] miss;
    logic [7:0] first_miss;
    logic       toward_faster;
    logic       can_move;

    // The check takes the integral path's code, because the proportional
    // path locks the ring during the fine search whenever a trial lies within
    // its holding range, which leaves the search's own code high by up to
    // that range.
    assign centred       = loop_fine >= window_low && loop_fine <= window_high;
    assign miss          = loop_fine > window_high ? loop_fine - window_high : window_low - loop_fine;
    assign first_miss    = first_fine > window_high ? first_fine - window_high : window_low - first_fine;
    assign toward_faster = loop_fine > window_high;
    assign can_move      = toward_faster ? band != 5'd0 : band != 5'd31;

    // PHASE LOCK
    logic [11:0] error;
    assign error = count > target ? count - target : target - count;

    // TIME-OUTS
    logic [7:0] patience;
    logic       expired;

    always_comb begin
        case (step)
            BAND:    patience = band_patience;
            FINE:    patience = fine_patience;
            LOCK:    patience = lock_patience;
            OFFSET:  patience = offset_patience;
            SEARCH:  patience = offset_patience;
            default: patience = 8'd0;
        endcase
    end

    assign expired = patience != 0 && units >= patience;

    // PLACE SEARCH RESULT
    // The first two exchanges after the search is asked for may still carry
    // the last search's result, so it is read from the fourth on. A ring that
    // slips during the search gives a burst of disagreements, so a miss is
    // searched once more before it counts.
    logic place_found;
    logic place_missed;

    assign place_found  = step == LOCK && phase == PLACE && exchanged && exchanges == 2'd3 && placed;
    assign place_missed = place_found && misplaced && relocating;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            step           <= RESET;
            phase          <= WAIT;
            settle         <= '0;
            position       <= '0;
            result         <= '0;
            trial          <= '0;
            fast_count     <= '0;
            slow_count     <= '0;
            fast_code      <= '0;
            slow_code      <= '0;
            have_fast      <= 1'b0;
            have_slow      <= 1'b0;
            retry          <= 1'b0;
            decided        <= 1'b0;
            first_band     <= '0;
            first_fine     <= '0;
            exchanges      <= '0;
            prescale       <= '0;
            units          <= '0;
            measure        <= 1'b0;
            band           <= 5'd16;
            fine           <= 8'd128;
            fine_from_loop <= 1'b0;
            integral_on    <= 1'b0;
            offset_on      <= 1'b0;
            offset_search  <= 1'b0;
            place_search   <= 1'b0;
            located        <= 1'b0;
            relocating     <= 1'b0;
            searched       <= 1'b0;
            checking       <= 1'b0;
            flags          <= '0;
        end else begin
            measure  <= 1'b0;
            prescale <= prescale + 1'b1;
            if (prescale == 10'd1023 && units != 8'hff)
                units <= units + 1'b1;
            if (clear_flags)
                flags <= '0;
            if (stalled || (counted && implausible))
                flags[DEAD_CLOCK] <= 1'b1;

            if (restart) begin
                step           <= RESET;
                phase          <= WAIT;
                band           <= 5'd16;
                fine           <= 8'd128;
                fine_from_loop <= 1'b0;
                integral_on    <= 1'b0;
                offset_on      <= 1'b0;
                offset_search  <= 1'b0;
                place_search   <= 1'b0;
                located        <= 1'b0;
                relocating     <= 1'b0;
                searched       <= 1'b0;
                checking       <= 1'b0;
                flags          <= '0;
            end else if ((expired || place_missed) && step == LOCK && !searched) begin
                // An offset that closes the eye stops phase lock and can hide
                // the edge's place, so search the offset once on the held fine
                // code, then look for the places and lock again.
                step           <= SEARCH;
                place_search   <= 1'b0;
                located        <= 1'b0;
                relocating     <= 1'b0;
                prescale       <= '0;
                units          <= '0;
                phase          <= WAIT;
                searched       <= 1'b1;
                fine_from_loop <= 1'b0;
                integral_on    <= 1'b0;
                offset_on      <= 1'b1;
                offset_search  <= 1'b1;
            end else if (expired) begin
                prescale <= '0;
                units    <= '0;
                phase    <= WAIT;
                case (step)
                    BAND:   flags[BAND_TIMEOUT] <= 1'b1;
                    FINE:   flags[FINE_TIMEOUT] <= 1'b1;
                    LOCK:   flags[LOCK_TIMEOUT] <= 1'b1;
                    default: flags[OFFSET_TIMEOUT] <= 1'b1;
                endcase
                // An offset that cannot be cancelled still leaves a working lane.
                if (step == OFFSET) begin
                    step     <= TRACK;
                    checking <= 1'b1;
                end else begin
                    step           <= HALT;
                    fine_from_loop <= 1'b0;
                    integral_on    <= 1'b0;
                    offset_on      <= 1'b0;
                    offset_search  <= 1'b0;
                    place_search   <= 1'b0;
                end
            end else begin
                case (step)

                    // RESET
                    RESET: begin
                        step      <= BAND;
                        prescale  <= '0;
                        units     <= '0;
                        position  <= 3'd4;
                        result    <= '0;
                        trial     <= 8'd16;
                        band      <= 5'd16;
                        fine      <= 8'd128;
                        have_fast <= 1'b0;
                        have_slow <= 1'b0;
                        retry     <= 1'b0;
                        decided   <= 1'b0;
                        searched  <= 1'b0;
                        located   <= 1'b0;
                        relocating <= 1'b0;
                        phase     <= SETTLE;
                        settle    <= WINDOW_SETTLE;
                    end

                    // BAND SEARCH AND FINE FREQUENCY
                    BAND, FINE: begin
                        case (phase)
                            SETTLE: begin
                                if (settle == 0) begin
                                    measure <= 1'b1;
                                    phase   <= COUNT;
                                end else begin
                                    settle <= settle - 1'b1;
                                end
                            end
                            COUNT: begin
                                if (counted && implausible) begin
                                    phase  <= SETTLE;
                                    settle <= WINDOW_SETTLE;
                                end else if (counted) begin
                                    result <= kept;
                                    if (fast) begin
                                        fast_count <= count;
                                        fast_code  <= trial;
                                        have_fast  <= 1'b1;
                                    end else begin
                                        slow_count <= count;
                                        slow_code  <= trial;
                                        have_slow  <= 1'b1;
                                    end
                                    if (position == 0) begin
                                        phase <= CHOOSE;
                                    end else begin
                                        position <= position - 1'b1;
                                        trial    <= next_trial;
                                        if (step == BAND)
                                            band <= next_trial[4:0];
                                        else
                                            fine <= next_trial;
                                        phase  <= SETTLE;
                                        settle <= WINDOW_SETTLE;
                                    end
                                end
                            end
                            CHOOSE: begin
                                if (step == BAND) begin
                                    step      <= FINE;
                                    prescale  <= '0;
                                    units     <= '0;
                                    band      <= chosen[4:0];
                                    position  <= 3'd7;
                                    result    <= '0;
                                    trial     <= 8'd128;
                                    fine      <= 8'd128;
                                    have_fast <= 1'b0;
                                    have_slow <= 1'b0;
                                    phase     <= SETTLE;
                                    settle    <= WINDOW_SETTLE;
                                end else begin
                                    step      <= LOCK;
                                    prescale  <= '0;
                                    units     <= '0;
                                    fine      <= chosen;
                                    exchanges <= '0;
                                    phase     <= WAIT;
                                end
                            end
                            default: begin
                                phase  <= SETTLE;
                                settle <= WINDOW_SETTLE;
                            end
                        endcase
                    end

                    // PHASE LOCK
                    // Once the word side reports the search's code back, the
                    // edge's places are searched on the ring that the
                    // proportional path holds, unless this training has
                    // found them. The integral path then takes over the fine
                    // code, and after it has pulled in, its code is checked
                    // against the central window.
                    LOCK: begin
                        case (phase)
                            WAIT: begin
                                if (exchanged && exchanges != 2'd3)
                                    exchanges <= exchanges + 1'b1;
                                if (exchanges >= 2'd2 && loop_fine == fine) begin
                                    if (!located) begin
                                        place_search <= 1'b1;
                                        exchanges    <= '0;
                                        phase        <= PLACE;
                                    end else begin
                                        // A band kept from the first search brings its settled code.
                                        fine_from_loop <= 1'b1;
                                        integral_on    <= 1'b1;
                                        phase          <= SETTLE;
                                        settle         <= decided && !searched ? WINDOW_SETTLE : LOCK_SETTLE;
                                    end
                                end
                            end
                            PLACE: begin
                                if (exchanged && exchanges != 2'd3)
                                    exchanges <= exchanges + 1'b1;
                                if (place_found) begin
                                    // A miss after the offset search halts, because the
                                    // loops would vote on the wrong bits.
                                    place_search <= 1'b0;
                                    if (misplaced && !relocating) begin
                                        relocating <= 1'b1;
                                        exchanges  <= '0;
                                        phase      <= WAIT;
                                    end else if (misplaced) begin
                                        flags[PLACE_MISS] <= 1'b1;
                                        step              <= HALT;
                                        offset_on         <= 1'b0;
                                        offset_search     <= 1'b0;
                                    end else begin
                                        located        <= 1'b1;
                                        fine_from_loop <= 1'b1;
                                        integral_on    <= 1'b1;
                                        phase          <= SETTLE;
                                        settle         <= decided && !searched ? WINDOW_SETTLE : LOCK_SETTLE;
                                    end
                                end
                            end
                            SETTLE: begin
                                if (settle == 0)
                                    phase <= CHOOSE;
                                else
                                    settle <= settle - 1'b1;
                            end
                            CHOOSE: begin
                                if (decided || centred) begin
                                    decided <= 1'b1;
                                    measure <= 1'b1;
                                    phase   <= COUNT;
                                end else if (!retry && can_move) begin
                                    // Move one band toward the window and search once more.
                                    retry          <= 1'b1;
                                    first_band     <= band;
                                    first_fine     <= loop_fine;
                                    band           <= toward_faster ? band - 1'b1 : band + 1'b1;
                                    fine_from_loop <= 1'b0;
                                    integral_on    <= 1'b0;
                                    step           <= FINE;
                                    prescale       <= '0;
                                    units          <= '0;
                                    position       <= 3'd7;
                                    result         <= '0;
                                    trial          <= 8'd128;
                                    fine           <= 8'd128;
                                    have_fast      <= 1'b0;
                                    have_slow      <= 1'b0;
                                    phase          <= SETTLE;
                                    settle         <= WINDOW_SETTLE;
                                end else begin
                                    // Never search a band again: keep the better of the two.
                                    flags[WINDOW_MISS] <= 1'b1;
                                    decided            <= 1'b1;
                                    if (retry && first_miss < miss) begin
                                        band           <= first_band;
                                        fine           <= first_fine;
                                        fine_from_loop <= 1'b0;
                                        integral_on    <= 1'b0;
                                        exchanges      <= '0;
                                        phase          <= WAIT;
                                    end else begin
                                        measure <= 1'b1;
                                        phase   <= COUNT;
                                    end
                                end
                            end
                            default: begin
                                if (counted && !implausible && error <= {8'd0, tolerance}) begin
                                    step          <= OFFSET;
                                    prescale      <= '0;
                                    units         <= '0;
                                    offset_on     <= 1'b1;
                                    offset_search <= 1'b0;
                                    phase         <= WAIT;
                                end else if (counted) begin
                                    phase  <= SETTLE;
                                    settle <= WINDOW_SETTLE;
                                end
                            end
                        endcase
                    end

                    // OFFSET CANCELLATION
                    OFFSET: begin
                        if (exchanged && (offset_settled || offset_failed)) begin
                            if (!offset_settled)
                                flags[OFFSET_TIMEOUT] <= 1'b1;
                            step     <= TRACK;
                            checking <= 1'b1;
                        end
                    end

                    // OFFSET SEARCH AHEAD OF PHASE LOCK
                    // The loop keeps its code after the approximation, and
                    // a rail found here ends in the offset time-out once the
                    // lane has locked.
                    SEARCH: begin
                        if (exchanged && (offset_approximated || offset_failed)) begin
                            step      <= LOCK;
                            prescale  <= '0;
                            units     <= '0;
                            exchanges <= '0;
                            phase     <= WAIT;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
