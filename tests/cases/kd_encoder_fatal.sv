`timescale 1ns/100ps

// Encoder that stops the simulation, for the driver tests
module kd_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic [2:0] code
);

    assign code = '0;

    initial #10 $fatal(1, "stopped by the test case");

endmodule
