//-----------------------------------------------------------------------
// synchroniser.sv    Two-flop synchroniser for one level
//-----------------------------------------------------------------------

module synchroniser (
    input  logic clock,
    input  logic reset_n,
    input  logic d,
    output logic q
);

    logic meta;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            meta <= 1'b0;
            q    <= 1'b0;
        end else begin
            meta <= d;
            q    <= meta;
        end
    end

endmodule
