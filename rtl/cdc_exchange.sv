// Handshake that swaps a command and a status word between clk_ref and the word clock.
module cdc_exchange #(
    parameter int COMMAND  = 8,
    parameter int STATUS   = 8,
    parameter int PATIENCE = 255      // clk_ref cycles without an acknowledge
) (
    input  logic               clk_ref,
    input  logic               ref_reset_n,
    input  logic               word_clock,
    input  logic               word_reset_n,
    input  logic [COMMAND-1:0] command,
    output logic [COMMAND-1:0] word_command,
    input  logic [STATUS-1:0]  word_status,
    output logic [STATUS-1:0]  status,
    output logic               done,          // one clk_ref cycle, status refreshed
    output logic               stalled
);

    // REFERENCE SIDE
    // held and request change together and the word side reads held two
    // word cycles after request, so held is stable when it is taken.
    logic                     request;
    logic                     acknowledge;
    logic                     acknowledge_ref;
    logic                     pending;
    logic [COMMAND-1:0]       held;
    logic [STATUS-1:0]        snapshot;
    logic [$clog2(PATIENCE+1)-1:0] waiting;

    synchronizer acknowledge_sync (
        .clock(clk_ref), .reset_n(ref_reset_n), .d(acknowledge), .q(acknowledge_ref)
    );

    always_ff @(posedge clk_ref or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            request <= 1'b0;
            pending <= 1'b0;
            held    <= '0;
            status  <= '0;
            done    <= 1'b0;
            waiting <= '0;
            stalled <= 1'b0;
        end else begin
            done <= 1'b0;
            if (!pending) begin
                held    <= command;
                request <= ~request;
                pending <= 1'b1;
                waiting <= '0;
            end else if (acknowledge_ref == request) begin
                status  <= snapshot;
                done    <= 1'b1;
                pending <= 1'b0;
                stalled <= 1'b0;
            end else if (waiting != PATIENCE) begin
                waiting <= waiting + 1'b1;
            end else begin
                stalled <= 1'b1;
            end
        end
    end

    // WORD CLOCK SIDE
    logic request_word;

    synchronizer request_sync (
        .clock(word_clock), .reset_n(word_reset_n), .d(request), .q(request_word)
    );

    always_ff @(posedge word_clock or negedge word_reset_n) begin
        if (!word_reset_n) begin
            acknowledge  <= 1'b0;
            word_command <= '0;
            snapshot     <= '0;
        end else if (request_word != acknowledge) begin
            acknowledge  <= request_word;
            word_command <= held;
            snapshot     <= word_status;
        end
    end

endmodule
