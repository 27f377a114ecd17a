// ==============================================================================
// hq_cal_cosim.sv   One-vector wrapper of hq_cal for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim maps its port lists onto these vectors most significant bit first:
// inputs [clk rst_n band bank2 bank1 bank0 dec], outputs
// [code4 code3 code2 code1 code0 busy railed].
module hq_cal_cosim (
    input  logic [6:0] digital_in,
    output logic [6:0] digital_out
);

    logic [4:0] code;
    logic       busy;
    logic       railed;

    hq_cal engine (
        .clk    (digital_in[6]),
        .rst_n  (digital_in[5]),
        .band   (digital_in[4]),
        .bank   (digital_in[3:1]),
        .dec    (digital_in[0]),
        .code   (code),
        .busy   (busy),
        .railed (railed)
    );

    assign digital_out = {code, busy, railed};

endmodule
