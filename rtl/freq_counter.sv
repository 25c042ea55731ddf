// Word clock count over a window of reference cycles.
module freq_counter #(
    parameter int WIDTH  = 12,
    parameter int WINDOW = 1024
) (
    input  logic             clk_ref,
    input  logic             ref_reset_n,
    input  logic             word_clock,
    input  logic             word_reset_n,
    input  logic             start,        // one clk_ref cycle
    input  logic [WIDTH-1:0] least,        // plausible counts
    input  logic [WIDTH-1:0] most,
    output logic             busy,
    output logic             done,         // one clk_ref cycle, count valid
    output logic [WIDTH-1:0] count,
    output logic             implausible
);

    // WORD CLOCK SIDE
    // A free-running Gray counter needs no handshake, so a stopped clock
    // simply leaves the difference at zero.
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] gray;

    always_ff @(posedge word_clock or negedge word_reset_n) begin
        if (!word_reset_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= binary ^ (binary >> 1);
        end
    end

    // REFERENCE SIDE
    logic [WIDTH-1:0] gray_ref;
    logic [WIDTH-1:0] position;
    logic [WIDTH-1:0] first;
    logic [$clog2(WINDOW)-1:0] remaining;

    synchronizer #(.WIDTH(WIDTH)) gray_sync (
        .clock(clk_ref), .reset_n(ref_reset_n), .d(gray), .q(gray_ref)
    );

    always_comb begin
        position[WIDTH-1] = gray_ref[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            position[i] = position[i+1] ^ gray_ref[i];
    end

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            first     <= '0;
            remaining <= '0;
            count     <= '0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                busy      <= 1'b1;
                first     <= position;
                remaining <= WINDOW - 1;
            end else if (busy) begin
                if (remaining == 0) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= position - first;
                end else begin
                    remaining <= remaining - 1'b1;
                end
            end
        end
    end

    assign implausible = (count < least) || (count > most);

endmodule
