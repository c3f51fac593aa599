`timescale 1ns/100ps

// Thermometer-to-binary encoder for the seven comparator outputs.
// therm is captured on the rising edge of clk, and each captured bit is replaced by the
// majority of itself and its two neighbours (1 is taken below therm[0] and 0 above therm[6]),
// which removes a single bubble. The ones are counted and the count is registered on the next
// edge, so code follows therm by two edges. rst_n clears both registers asynchronously.
module kd_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic [2:0] code
);

    logic [6:0] therm_q;
    logic [8:0] padded;
    logic [6:0] corrected;
    logic [2:0] count;

    // Thermometer register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // Majority of each bit and its neighbours
    assign padded = {1'b0, therm_q, 1'b1};

    for (genvar k = 0; k < 7; k++) begin : g_majority
        assign corrected[k] = (padded[k] & padded[k+1]) | (padded[k+1] & padded[k+2])
                            | (padded[k] & padded[k+2]);
    end

    // Ones count
    always_comb begin
        count = '0;
        for (int k = 0; k < 7; k++)
            count = count + {2'b00, corrected[k]};
    end

    // Code register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= count;
    end

endmodule
