//-----------------------------------------------------------------------
// reset_test.sv    Reset from every sequencer state, no unknown outputs
//-----------------------------------------------------------------------
`timescale 1ps/1ps

module reset_test;

    logic       refclk    = 1'b0;
    logic       reset_n   = 1'b1;
    logic       standby   = 1'b0;
    logic [3:0] duty      = 4'd7;
    logic       reg_en    = 1'b0;
    logic       reg_we    = 1'b0;
    logic [2:0] reg_addr  = 3'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       inwin     = 1'b1;
    logic       pclk      = 1'b0;
    logic [5:0] band;
    logic [5:0] trim;
    logic [2:0] sel;
    logic [3:0] duty_code;
    logic       run;
    logic       div_reset;
    logic       pfd_clear;
    logic       pump_hold;
    logic       duty_hold;
    logic       gate;
    logic       force_centre;
    logic       force_low;
    logic       force_high;
    logic       lock;
    logic       lol;
    logic [7:0] reg_rdata;

    int unknown_outputs = 0;

    fcpll_controller dut (
        .refclk       (refclk),
        .reset_n      (reset_n),
        .standby      (standby),
        .duty         (duty),
        .reg_en       (reg_en),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .inwin        (inwin),
        .pclk         (pclk),
        .band         (band),
        .trim         (trim),
        .sel          (sel),
        .duty_code    (duty_code),
        .run          (run),
        .div_reset    (div_reset),
        .pfd_clear    (pfd_clear),
        .pump_hold    (pump_hold),
        .duty_hold    (duty_hold),
        .gate         (gate),
        .force_centre (force_centre),
        .force_low    (force_low),
        .force_high   (force_high),
        .lock         (lock),
        .lol          (lol),
        .reg_rdata    (reg_rdata)
    );

    always #2000 refclk = ~refclk;

    // Prescaler output at 1 GHz whenever the ring runs, so every count
    // window closes and the sequencer walks through calibration.
    always begin
        if (run && !div_reset) begin
            #500 pclk = ~pclk;
        end else begin
            pclk = 1'b0;
            @(run or div_reset);
        end
    end

    //-------------------------------------------------------------------
    // Output check
    //-------------------------------------------------------------------
    task automatic unknown(input bit bad, input string name, input string where);
        if (bad) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown: %s %s", name, where);
        end
    endtask

    task automatic check_outputs(input string where);
        unknown($isunknown(band),         "band",         where);
        unknown($isunknown(trim),         "trim",         where);
        unknown($isunknown(sel),          "sel",          where);
        unknown($isunknown(duty_code),    "duty_code",    where);
        unknown($isunknown(run),          "run",          where);
        unknown($isunknown(div_reset),    "div_reset",    where);
        unknown($isunknown(pfd_clear),    "pfd_clear",    where);
        unknown($isunknown(pump_hold),    "pump_hold",    where);
        unknown($isunknown(duty_hold),    "duty_hold",    where);
        unknown($isunknown(gate),         "gate",         where);
        unknown($isunknown(force_centre), "force_centre", where);
        unknown($isunknown(force_low),    "force_low",    where);
        unknown($isunknown(force_high),   "force_high",   where);
        unknown($isunknown(lock),         "lock",         where);
        unknown($isunknown(lol),          "lol",          where);
        unknown($isunknown(reg_rdata),    "reg_rdata",    where);
    endtask

    //-------------------------------------------------------------------
    // Sequences
    //-------------------------------------------------------------------
    task automatic write_register(input logic [2:0] address, input logic [7:0] data);
        reg_en    = 1'b1;
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge refclk);
        reg_en = 1'b0;
        reg_we = 1'b0;
    endtask

    task automatic release_reset();
        standby = 1'b0;
        repeat (3) @(negedge refclk);
        reset_n = 1'b1;
        repeat (2) @(negedge refclk);
    endtask

    task automatic wait_state(input int target, input int limit, output bit reached);
        int cycles;
        cycles  = 0;
        reached = 1'b0;
        while (!reached && cycles < limit) begin
            @(posedge refclk);
            #1;
            reached = int'(dut.state) == target;
            cycles  = cycles + 1;
        end
    endtask

    // Drives the controller into a state, asserts reset there at once,
    // and checks the outputs in reset and after release.
    task automatic reset_from(input int target);
        bit    reached;
        string where;
        release_reset();
        if (target >= 5) begin
            write_register(3'd0, 8'h70);
            write_register(3'd1, 8'd30);
            write_register(3'd2, 8'd11);
        end else begin
            write_register(3'd0, 8'h10);
        end
        if (target >= 6) begin
            wait_state(5, 40, reached);
            #700 standby = 1'b1;
        end
        if (target == 7) begin
            wait_state(6, 40, reached);
            repeat (6) @(posedge refclk);
            #700 standby = 1'b0;
        end
        wait_state(target, 6000, reached);
        if (!reached) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unreached: state %0d", target);
        end

        #700 reset_n = 1'b0;
        #100;
        where = $sformatf("in reset from state %0d", target);
        check_outputs(where);
        release_reset();
        repeat (8) @(negedge refclk);
        where = $sformatf("after reset from state %0d", target);
        check_outputs(where);
        reset_n = 1'b0;
    endtask

    initial begin
        #50 reset_n = 1'b0;
        #50;
        check_outputs("in the first reset");
        for (int target = 0; target < 8; target++) begin
            reset_from(target);
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
