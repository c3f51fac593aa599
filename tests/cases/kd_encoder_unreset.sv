`timescale 1ns/100ps

// Encoder with no reset and no bubble correction, for the driver tests
module kd_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic [2:0] code
);

    logic [6:0] therm_q;

    always_ff @(posedge clk) begin
        therm_q <= therm;
        code <= 3'($countones(therm_q));
    end

endmodule
