//-----------------------------------------------------------------------
// fcpll_controller_cosim.v    Controller with one input and one output vector
//-----------------------------------------------------------------------
// vlnggen reorders separate ports, so d_cosim sees the controller through
// one vector each way, and maps its node lists most significant bit first.
// The ngspice 45 shim tests output bits with an int shift and loses every
// bit above 31 of a wider vector, so reg_rdata is left out. Register reads
// are checked by the logic bench, and the model bench reads them through
// fcpll_controller_readout.v.

module fcpll_controller_cosim (
    input  wire [21:0] inputs,
    output wire [29:0] outputs
);

    fcpll_controller controller (
        .refclk       (inputs[21]),
        .reset_n      (inputs[20]),
        .standby      (inputs[19]),
        .duty         (inputs[18:15]),
        .reg_en       (inputs[14]),
        .reg_we       (inputs[13]),
        .reg_addr     (inputs[12:10]),
        .reg_wdata    (inputs[9:2]),
        .inwin        (inputs[1]),
        .pclk         (inputs[0]),
        .band         (outputs[29:24]),
        .trim         (outputs[23:18]),
        .sel          (outputs[17:15]),
        .duty_code    (outputs[14:11]),
        .run          (outputs[10]),
        .div_reset    (outputs[9]),
        .pfd_clear    (outputs[8]),
        .pump_hold    (outputs[7]),
        .duty_hold    (outputs[6]),
        .gate         (outputs[5]),
        .force_tap    (outputs[4:2]),
        .lock         (outputs[1]),
        .lol          (outputs[0]),
        .reg_rdata    ()
    );

endmodule
