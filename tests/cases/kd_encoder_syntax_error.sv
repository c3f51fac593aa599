`timescale 1ns/100ps

// Encoder with a missing semicolon, for the driver tests
module kd_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic [2:0] code
);

    assign code = '0

endmodule
