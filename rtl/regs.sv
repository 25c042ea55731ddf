// Register block on clk_ref: settings, overrides, status, codes and the error count.
module regs (
    input  logic        clk_ref,
    input  logic        reset_n,
    input  logic [3:0]  address,
    input  logic        write,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // SETTINGS
    output logic        restart,          // one cycle
    output logic        clear_flags,      // one cycle
    output logic        order31,
    output logic        loopback,
    output logic        band_override,
    output logic        fine_override,
    output logic        offset_override,
    output logic        offset_tracking,
    output logic [4:0]  override_band,
    output logic [7:0]  override_fine,
    output logic [5:0]  override_offset,
    output logic [11:0] target,
    output logic [3:0]  tolerance,
    output logic [7:0]  window_low,
    output logic [7:0]  window_high,
    output logic [3:0]  integral_gain,
    output logic [7:0]  offset_threshold,
    output logic [7:0]  band_patience,
    output logic [7:0]  fine_patience,
    output logic [7:0]  lock_patience,
    output logic [7:0]  offset_patience,
    output logic [7:0]  most_decisions,
    output logic [11:0] least_count,
    output logic [11:0] most_count,

    // STATUS
    input  logic [2:0]  step,
    input  logic [6:0]  flags,
    input  logic        searched,         // offset searched before phase lock
    input  logic        offset_rail,
    input  logic [4:0]  band,
    input  logic [7:0]  fine,
    input  logic [5:0]  offset,
    input  logic [7:0]  decisions,
    input  logic [11:0] count,
    input  logic [15:0] errors,
    input  logic [5:0]  even_place,
    input  logic [5:0]  odd_place,
    input  logic        placed,
    input  logic        misplaced
);

    localparam logic [3:0] CONTROL = 4'd0, OVERRIDE = 4'd1, OFFSET_OVERRIDE = 4'd2, TARGET = 4'd3,
                           WINDOW = 4'd4, GAINS = 4'd5, SEARCH_TIMEOUTS = 4'd6, LOOP_TIMEOUTS = 4'd7,
                           DECISIONS = 4'd8, COUNT_LIMITS = 4'd9, STATUS = 4'd10, CODES = 4'd11,
                           OFFSET = 4'd12, COUNT = 4'd13, ERRORS = 4'd14, PLACES = 4'd15;

    logic [7:0] least_eighths;
    logic [7:0] most_sixteenths;

    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            restart          <= 1'b0;
            clear_flags      <= 1'b0;
            order31          <= 1'b1;
            loopback         <= 1'b0;
            band_override    <= 1'b0;
            fine_override    <= 1'b0;
            offset_override  <= 1'b0;
            offset_tracking  <= 1'b1;
            override_band    <= 5'd16;
            override_fine    <= 8'd128;
            override_offset  <= '0;
            target           <= 12'd1024;
            tolerance        <= 4'd1;
            window_low       <= 8'd71;
            window_high      <= 8'd184;
            integral_gain    <= 4'd9;
            offset_threshold <= 8'd32;
            band_patience    <= 8'd8;
            fine_patience    <= 8'd12;
            lock_patience    <= 8'd8;
            offset_patience  <= 8'd144;
            most_decisions   <= 8'd72;
            least_eighths    <= 8'd64;
            most_sixteenths  <= 8'd128;
        end else begin
            restart     <= 1'b0;
            clear_flags <= 1'b0;
            if (write) begin
                case (address)
                    CONTROL: begin
                        restart         <= write_data[0];
                        clear_flags     <= write_data[1];
                        order31         <= write_data[2];
                        loopback        <= write_data[3];
                        band_override   <= write_data[4];
                        fine_override   <= write_data[5];
                        offset_override <= write_data[6];
                        offset_tracking <= write_data[7];
                    end
                    OVERRIDE: begin
                        override_band <= write_data[4:0];
                        override_fine <= write_data[15:8];
                    end
                    OFFSET_OVERRIDE: override_offset <= write_data[5:0];
                    TARGET: begin
                        target    <= write_data[11:0];
                        tolerance <= write_data[15:12];
                    end
                    WINDOW: begin
                        window_low  <= write_data[7:0];
                        window_high <= write_data[15:8];
                    end
                    GAINS: begin
                        integral_gain    <= write_data[3:0];
                        offset_threshold <= write_data[15:8];
                    end
                    SEARCH_TIMEOUTS: begin
                        band_patience <= write_data[7:0];
                        fine_patience <= write_data[15:8];
                    end
                    LOOP_TIMEOUTS: begin
                        lock_patience   <= write_data[7:0];
                        offset_patience <= write_data[15:8];
                    end
                    DECISIONS: most_decisions <= write_data[7:0];
                    COUNT_LIMITS: begin
                        least_eighths   <= write_data[7:0];
                        most_sixteenths <= write_data[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    assign least_count = {1'b0, least_eighths, 3'b000};
    assign most_count  = most_sixteenths == 8'd0 ? 12'hfff : {most_sixteenths, 4'b0000};

    always_comb begin
        case (address)
            CONTROL:         read_data = {8'd0, offset_tracking, offset_override, fine_override, band_override,
                                          loopback, order31, 2'b00};
            OVERRIDE:        read_data = {override_fine, 3'd0, override_band};
            OFFSET_OVERRIDE: read_data = {10'd0, override_offset};
            TARGET:          read_data = {tolerance, target};
            WINDOW:          read_data = {window_high, window_low};
            GAINS:           read_data = {offset_threshold, 4'd0, integral_gain};
            SEARCH_TIMEOUTS: read_data = {fine_patience, band_patience};
            LOOP_TIMEOUTS:   read_data = {offset_patience, lock_patience};
            DECISIONS:       read_data = {8'd0, most_decisions};
            COUNT_LIMITS:    read_data = {most_sixteenths, least_eighths};
            STATUS:          read_data = {4'd0, flags[6], searched, offset_rail, flags[5:0], step};
            CODES:           read_data = {fine, 3'd0, band};
            OFFSET:          read_data = {decisions, 2'd0, offset};
            COUNT:           read_data = {4'd0, count};
            ERRORS:          read_data = errors;
            PLACES:          read_data = {misplaced, placed, odd_place, 2'd0, even_place};
        endcase
    end

endmodule
