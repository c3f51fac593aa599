`timescale 1ns/100ps

// Reset test for kd_encoder with every input unknown
module kd_encoder_reset_tb;

    logic       clk;
    logic       rst_n;
    logic [6:0] therm;
    logic [2:0] code;

    int unknown_outputs = 0;
    int samples = 0;

    kd_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    function automatic int unknown_bits(logic [2:0] value);
        int bits;
        bits = 0;
        for (int k = 0; k < 3; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1)
                bits++;
        return bits;
    endfunction

    task automatic sample(string moment);
        int bits;
        bits = unknown_bits(code);
        samples++;
        unknown_outputs += bits;
        if (bits != 0)
            $display("FAIL %0d unknown CODE bits %s (code %b at %0t)", bits, moment, code, $time);
    endtask

    task automatic clock_edge(string moment);
        #1 clk = 1'b1;
        #0.5 sample(moment);
        #1.5 clk = 1'b0;
        #0.5 sample(moment);
    endtask

    initial begin : sequence_of_events

        // Counter self-test
        if (unknown_bits(3'b1x0) != 1 || unknown_bits(3'bzx1) != 2 || unknown_bits(3'b101) != 0)
            $fatal(1, "the unknown-bit count is wrong, so the test cannot run");

        // Power-up with every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        therm = 'x;
        #1 rst_n = 1'b0;
        #1 sample("with reset asserted and the clock unknown");
        clk = 1'b1;
        #1 sample("with reset asserted, clock from x to 1");
        clk = 1'bx;
        #1 sample("with reset asserted, clock from 1 to x");
        clk = 1'b0;
        #1 sample("with reset asserted, clock low");
        repeat (2) clock_edge("at clock edges under reset, THERM unknown");

        // Release between edges with THERM still unknown
        #1 rst_n = 1'b1;
        #0.5 sample("after release, before any edge");

        // The first edge loads CODE from the cleared thermometer register, so CODE must stay
        // known although THERM is x, and this edge is counted.
        clock_edge("on the first edge after release, THERM unknown");

        // The second edge brings the x captured on the first one to CODE. That is the input's
        // unknown passing through, not a reset failure, so it is printed and not counted.
        #1 clk = 1'b1;
        #0.5 $display("unknown THERM reached CODE on the second edge after release: %0d bits unknown, not counted",
                      unknown_bits(code));
        #1.5 clk = 1'b0;

        // Reset from the unknown state between edges
        #1 rst_n = 1'b0;
        #0.5 sample("with reset asserted over an unknown pipeline");
        repeat (2) clock_edge("at clock edges under reset, THERM unknown");
        #1 rst_n = 1'b1;
        #0.5 sample("after the second release");

        // Known THERM flushes the pipeline
        therm = 7'b0011111;
        repeat (3) clock_edge("with THERM known after the second release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("samples = %0d", samples);
        $finish(0);
    end

endmodule
