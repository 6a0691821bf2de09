//-----------------------------------------------------------------------
// frequency_counter.sv    Prescaler-clock counter with window handshake
//-----------------------------------------------------------------------
// The count changes only while the synchronised enable is high. busy
// falls one pclk cycle after the last change, so the reference domain
// reads a still count once it sees busy low through its synchroniser.

module frequency_counter #(
    parameter int WIDTH = 14
) (
    input  logic             pclk,
    input  logic             reset_n,
    input  logic             enable,
    output logic             busy,
    output logic [WIDTH-1:0] count
);

    logic             enable_sync;
    logic             enable_last;
    logic [3:0]       low;
    logic [WIDTH-5:0] high;
    logic             carry;

    //-------------------------------------------------------------------
    // Enable synchroniser
    //-------------------------------------------------------------------
    synchroniser enable_synchroniser (
        .clock   (pclk),
        .reset_n (reset_n),
        .d       (enable),
        .q       (enable_sync)
    );

    //-------------------------------------------------------------------
    // Counter
    //-------------------------------------------------------------------
    // The upper bits step one cycle after the lower nibble wraps, which
    // keeps a 3.25 GHz cycle free of the long carry chain.
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            enable_last <= 1'b0;
            low         <= '0;
            high        <= '0;
            carry       <= 1'b0;
            busy        <= 1'b0;
        end else begin
            enable_last <= enable_sync;
            busy        <= enable_sync | carry;
            if (enable_sync && !enable_last) begin
                low   <= 4'd1;
                high  <= '0;
                carry <= 1'b0;
            end else begin
                if (enable_sync) low <= low + 4'd1;
                carry <= enable_sync && (low == 4'd15);
                high  <= high + {{(WIDTH-5){1'b0}}, carry};
            end
        end
    end

    assign count = {high, low};

endmodule
