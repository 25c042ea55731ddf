// Integral path of the clock recovery, from the votes of the decimated edge samples.
module cdr_integral #(
    parameter int FRACTION = 14
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [7:0] left,       // data bit before each decimated edge
    input  logic [7:0] edge_bit,
    input  logic [7:0] right,      // data bit after it
    input  logic       enable,
    input  logic [7:0] load,       // fine code taken while disabled
    input  logic [3:0] gain,       // each net vote moves the accumulator by 2**gain
    output logic [7:0] fine
);

    localparam int WIDTH = 8 + FRACTION;

    // ALEXANDER VOTES
    // An edge equal to the bit after it is late, equal to the bit before it
    // early, and no transition gives no vote.
    logic [7:0] late;
    logic [7:0] early;

    assign late  = (left ^ right) & ~(edge_bit ^ right);
    assign early = (left ^ right) & ~(edge_bit ^ left);

    // VOTE PIPELINE
    // The net vote and its scaled step are each registered, so a word's votes
    // reach the accumulator two words later. Both clear while the path is
    // disabled, so no stale step follows the load.
    logic signed [4:0]       net;
    logic signed [WIDTH+1:0] step;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            net  <= '0;
            step <= '0;
        end else if (!enable) begin
            net  <= '0;
            step <= '0;
        end else begin
            net  <= $signed({1'b0, 4'($countones(late))}) - $signed({1'b0, 4'($countones(early))});
            step <= $signed({{(WIDTH - 3){net[4]}}, net}) <<< gain;
        end
    end

    // ACCUMULATOR
    logic [WIDTH-1:0]        accumulator;
    logic signed [WIDTH+1:0] sum;

    assign sum = $signed({2'b00, accumulator}) + step;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            accumulator <= {8'd128, 1'b1, {(FRACTION - 1){1'b0}}};
        else if (!enable)
            accumulator <= {load, 1'b1, {(FRACTION - 1){1'b0}}};
        else if (sum < 0)
            accumulator <= '0;
        else if (sum > $signed({2'b00, {WIDTH{1'b1}}}))
            accumulator <= '1;
        else
            accumulator <= sum[WIDTH-1:0];
    end

    assign fine = accumulator[WIDTH-1 -: 8];

endmodule
