//-----------------------------------------------------------------------
// frequency_counter.sv    Prescaler-clock counter with window handshake
//-----------------------------------------------------------------------
// The count changes only while the synchronised enable is high or a
// carry is on its way up. busy falls one pclk cycle after the last
// change, so the reference domain reads a still count once it sees busy
// low through its synchroniser.

module frequency_counter (
    input  logic        pclk,
    input  logic        reset_n,
    input  logic        enable,
    output logic        busy,
    output logic [13:0] count
);

    logic       enable_meta;
    logic       enable_sync;
    logic       start;
    logic [3:0] group0;
    logic [3:0] group1;
    logic [3:0] group2;
    logic [1:0] group3;
    logic       carry0;
    logic       carry1;
    logic       carry2;

    //-------------------------------------------------------------------
    // Enable synchroniser and window start
    //-------------------------------------------------------------------
    always_ff @(posedge pclk or negedge reset_n) begin
        if (!reset_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            start       <= 1'b0;
            busy        <= 1'b0;
            carry0      <= 1'b0;
            carry1      <= 1'b0;
            carry2      <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            start       <= enable_meta && !enable_sync;
            busy        <= enable_sync | carry0 | carry1 | carry2;
            carry0      <= !start && enable_sync && group0 == 4'd15;
            carry1      <= !start && carry0 && group1 == 4'd15;
            carry2      <= !start && carry1 && group2 == 4'd15;
        end
    end

    //-------------------------------------------------------------------
    // Counter
    //-------------------------------------------------------------------
    // Four-bit groups with registered carries keep each 3.25 GHz cycle to
    // one short increment. A carry reaches the top group three cycles
    // late, which busy covers. The groups carry no reset, because every
    // window starts by loading them and the reset flip-flops are slower.
    always_ff @(posedge pclk) begin
        if (start) begin
            group0 <= 4'd1;
            group1 <= '0;
            group2 <= '0;
            group3 <= '0;
        end else begin
            if (enable_sync) group0 <= group0 + 4'd1;
            if (carry0)      group1 <= group1 + 4'd1;
            if (carry1)      group2 <= group2 + 4'd1;
            if (carry2)      group3 <= group3 + 2'd1;
        end
    end

    assign count = {group3, group2, group1, group0};

endmodule
