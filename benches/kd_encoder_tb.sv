`timescale 1ns/100ps

// Self-checking testbench for kd_encoder
module kd_encoder_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] therm = '0;
    logic [2:0] code;

    int checks = 0;
    int failures = 0;

    kd_encoder dut (.clk(clk), .rst_n(rst_n), .therm(therm), .code(code));

    // Rising edges at 2 ns and every 4 ns after
    always #2 clk = ~clk;

    // Reference model
    // A majority of three changes a bit only where both of its neighbours disagree with it, so
    // the model flips every such bit of the raw vector (1 below bit 0, 0 above bit 6) and counts
    // the ones that are left.
    function automatic int model_code(logic [6:0] vector);
        logic below, above, value;
        int ones;
        ones = 0;
        for (int k = 0; k < 7; k++) begin
            below = (k == 0) ? 1'b1 : vector[k-1];
            above = (k == 6) ? 1'b0 : vector[k+1];
            value = vector[k];
            if (below != value && above != value)
                value = !value;
            ones += value;
        end
        return ones;
    endfunction

    function automatic logic [6:0] thermometer(int ones);
        logic [6:0] vector;
        vector = '0;
        for (int k = 0; k < ones; k++)
            vector[k] = 1'b1;
        return vector;
    endfunction

    // Icarus 13 gave wrong results for $countones of an expression that calls a function, so
    // the difference is stored before it is counted.
    function automatic int differing_bits(logic [6:0] vector, int ones);
        logic [6:0] difference;
        difference = vector ^ thermometer(ones);
        return $countones(difference);
    endfunction

    // Expected code of a single bubble: the thermometer code one bit away. Where two codes are
    // one bit away, the bubble sits next to the top one and reads the code between them
    // (0001011 reads 3).
    function automatic int nearest_code(logic [6:0] vector);
        int total, found, bits;
        total = 0;
        found = 0;
        for (int ones = 0; ones < 8; ones++) begin
            bits = differing_bits(vector, ones);
            if (bits == 1) begin
                total += ones;
                found++;
            end
        end
        return found ? total / found : -1;
    endfunction

    // Pipeline prediction
    // Each rising edge with reset released captures the code stated for the vector on THERM,
    // and CODE shows the capture of the edge before, so a vector reads two edges after it is
    // applied. A reset empties the pipeline and CODE reads 0 until two edges have passed.
    int         stated = 0;
    string      label = "reset";
    int         captured_code[$];
    string      captured_label[$];
    logic [6:0] captured_therm[$];

    always @(posedge clk)
        if (rst_n) begin
            captured_code.push_back(stated);
            captured_label.push_back(label);
            captured_therm.push_back(therm);
        end

    always @(negedge rst_n) begin
        captured_code.delete();
        captured_label.delete();
        captured_therm.delete();
    end

    // Checks
    task automatic check(string moment);
        int last;
        last = captured_code.size() - 2;
        checks++;
        if (last < 0) begin
            if (code !== 3'd0) begin
                failures++;
                $display("FAIL %s at %0t: code %b within two edges of reset, expected 0", moment, $time, code);
            end
        end
        else if (code !== 3'(captured_code[last]) || captured_code[last] > 7) begin
            failures++;
            $display("FAIL %s, %s at %0t: therm %b read %b, expected %0d", captured_label[last], moment,
                     $time, captured_therm[last], code, captured_code[last]);
        end
    endtask

    task automatic expect_code(int value, string what);
        checks++;
        if (code !== 3'(value)) begin
            failures++;
            $display("FAIL %s at %0t: code %b, expected %0d", what, $time, code, value);
        end
    endtask

    task automatic expect_model(logic [6:0] vector, int value, string what);
        checks++;
        if (model_code(vector) != value) begin
            failures++;
            $display("FAIL model, %s: therm %b gives %0d, stated %0d", what, vector, model_code(vector), value);
        end
    endtask

    // One clock period: CODE is read just after the edge, THERM moves 1 ns after it, and CODE is
    // read again just before the next edge to show it did not follow THERM between edges.
    task automatic cycle(logic [6:0] vector, int value, string what);
        @(posedge clk);
        #0.5 check("after the edge");
        #0.5 therm = vector;
        stated = value;
        label = what;
        #2.5 check("before the next edge");
    endtask

    task automatic hold(logic [6:0] vector, int value, string what, int edges);
        repeat (edges) cycle(vector, value, what);
    endtask

    int group_start;

    task automatic group_begin();
        group_start = checks;
    endtask

    task automatic group_end(string name);
        if (checks == group_start) begin
            failures++;
            $display("FAIL %s ran no checks", name);
        end
    endtask

    // Double bubbles
    // Every vector two bits from its nearest thermometer code, with the code the design gives.
    // A bit is flipped only where both of its neighbours disagree with it. Two lone wrong bits,
    // each with two good bits on either side, are both mended (1101101 reads 7), but two side by
    // side outvote their neighbours and stay (1100111 reads 5, 0110000 reads 2). A good bit
    // between two wrong ones is flipped too (1101011 reads 6, not 7), and a wrong bit next to the
    // top one reads between the two nearest codes as a single bubble does (1011011 reads 6).
    logic [9:0] doubles [0:55];

    initial doubles = '{
        {7'b0001010, 3'd2}, {7'b0001100, 3'd2}, {7'b0010010, 3'd1}, {7'b0010100, 3'd1},
        {7'b0010101, 3'd3}, {7'b0010110, 3'd4}, {7'b0011000, 3'd2}, {7'b0011001, 3'd3},
        {7'b0011010, 3'd4}, {7'b0011100, 3'd3}, {7'b0100010, 3'd1}, {7'b0100100, 3'd0},
        {7'b0100101, 3'd2}, {7'b0100110, 3'd3}, {7'b0101000, 3'd1}, {7'b0101001, 3'd2},
        {7'b0101011, 3'd4}, {7'b0101101, 3'd5}, {7'b0101110, 3'd5}, {7'b0110000, 3'd2},
        {7'b0110001, 3'd3}, {7'b0110011, 3'd4}, {7'b0110101, 3'd5}, {7'b0110110, 3'd6},
        {7'b0111001, 3'd4}, {7'b0111010, 3'd5}, {7'b0111100, 3'd4}, {7'b1000010, 3'd1},
        {7'b1000100, 3'd0}, {7'b1000101, 3'd2}, {7'b1000110, 3'd3}, {7'b1001000, 3'd0},
        {7'b1001001, 3'd1}, {7'b1001011, 3'd3}, {7'b1001101, 3'd4}, {7'b1001110, 3'd4},
        {7'b1010000, 3'd1}, {7'b1010001, 3'd2}, {7'b1010011, 3'd3}, {7'b1010111, 3'd5},
        {7'b1011011, 3'd6}, {7'b1011101, 3'd6}, {7'b1011110, 3'd6}, {7'b1100000, 3'd2},
        {7'b1100001, 3'd3}, {7'b1100011, 3'd4}, {7'b1100111, 3'd5}, {7'b1101011, 3'd6},
        {7'b1101101, 3'd7}, {7'b1101110, 3'd7}, {7'b1110011, 3'd5}, {7'b1110101, 3'd6},
        {7'b1110110, 3'd7}, {7'b1111001, 3'd5}, {7'b1111010, 3'd6}, {7'b1111100, 3'd5}
    };

    function automatic int distance(logic [6:0] vector);
        int nearest, bits;
        nearest = 7;
        for (int ones = 0; ones < 8; ones++) begin
            bits = differing_bits(vector, ones);
            if (bits < nearest)
                nearest = bits;
        end
        return nearest;
    endfunction

    // Stimulus
    logic [6:0] vector;
    logic [6:0] lfsr;
    int         listed;
    string      what;

    initial begin : stimulus

        // Start in reset
        #3 expect_code(0, "in reset at start");
        rst_n = 1'b1;

        // Thermometer codes
        group_begin();
        for (int ones = 0; ones < 8; ones++)
            expect_model(thermometer(ones), ones, $sformatf("code %0d", ones));
        for (int ones = 0; ones < 8; ones++)
            cycle(thermometer(ones), ones, $sformatf("code %0d", ones));
        for (int ones = 7; ones >= 0; ones--)
            cycle(thermometer(ones), ones, $sformatf("code %0d", ones));
        group_end("thermometer codes");

        // Latency
        group_begin();
        hold(thermometer(2), 2, "code 2 held", 3);
        cycle(thermometer(6), 6, "step from 2 to 6");
        @(posedge clk);
        #0.5 expect_code(2, "one edge after the step from 2 to 6");
        @(posedge clk);
        #0.5 expect_code(6, "two edges after the step from 2 to 6");
        hold(thermometer(7), 7, "code 7 held", 3);
        cycle(thermometer(0), 0, "step from 7 to 0");
        @(posedge clk);
        #0.5 expect_code(7, "one edge after the step from 7 to 0");
        @(posedge clk);
        #0.5 expect_code(0, "two edges after the step from 7 to 0");
        group_end("latency");

        // Single bubbles
        group_begin();
        listed = 0;
        for (int ones = 0; ones < 8; ones++)
            for (int position = 0; position < 7; position++) begin
                vector = thermometer(ones) ^ 7'(1 << position);
                if (distance(vector) != 1)
                    continue;
                if (position < ones)
                    what = $sformatf("0 at bit %0d inside code %0d", position, ones);
                else
                    what = $sformatf("1 at bit %0d above code %0d", position, ones);
                expect_model(vector, nearest_code(vector), what);
                cycle(vector, nearest_code(vector), what);
                listed++;
            end
        checks++;
        if (listed != 42) begin
            failures++;
            $display("FAIL %0d single bubbles applied, expected 42", listed);
        end
        group_end("single bubbles");

        // Double bubbles
        group_begin();
        listed = 0;
        for (int value = 0; value < 128; value++)
            if (distance(7'(value)) == 2)
                foreach (doubles[entry])
                    if (doubles[entry][9:3] == 7'(value))
                        listed++;
        checks++;
        if (listed != 56 || $size(doubles) != 56) begin
            failures++;
            $display("FAIL double bubble table holds %0d of the 56 vectors two bits from a code", listed);
        end
        foreach (doubles[entry]) begin
            what = $sformatf("double bubble %b", doubles[entry][9:3]);
            expect_model(doubles[entry][9:3], doubles[entry][2:0], what);
            cycle(doubles[entry][9:3], doubles[entry][2:0], what);
        end
        group_end("double bubbles");

        // Codes held for several edges
        group_begin();
        for (int ones = 0; ones < 8; ones++)
            hold(thermometer(ones), ones, $sformatf("code %0d held", ones), 4);
        hold(7'b0001011, 3, "bubble 0001011 held", 4);
        hold(7'b1100111, 5, "double bubble 1100111 held", 4);
        group_end("held codes");

        // Codes changed on every edge
        group_begin();
        for (int step = 0; step < 16; step++)
            cycle(step % 2 ? thermometer(7) : thermometer(0), step % 2 ? 7 : 0, "alternating 0 and 7");
        for (int step = 0; step < 8; step++) begin
            vector = thermometer(step % 2 ? 7 - step / 2 : step / 2);
            cycle(vector, model_code(vector), $sformatf("walk, %b", vector));
        end
        group_end("codes changed on every edge");

        // Every vector, in counting order and in the order of a 7-bit LFSR
        group_begin();
        for (int value = 0; value < 128; value++)
            cycle(7'(value), model_code(7'(value)), $sformatf("vector %b", 7'(value)));
        lfsr = 7'b1011001;
        repeat (127) begin
            cycle(lfsr, model_code(lfsr), $sformatf("LFSR vector %b", lfsr));
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        end
        group_end("every vector");

        // Reset pulse between two edges
        group_begin();
        hold(thermometer(7), 7, "code 7 before reset", 3);
        @(posedge clk);
        #0.5 expect_code(7, "code 7 before reset");
        #1.0 rst_n = 1'b0;
        #0.2 expect_code(0, "reset asserted between edges");
        #0.8 rst_n = 1'b1;
        #0.5 expect_code(0, "reset released, before the next edge");
        @(posedge clk);
        #0.5 expect_code(0, "first edge after release");
        #0.5 therm = thermometer(3);
        stated = 3;
        label = "code 3 after reset";
        @(posedge clk);
        #0.5 expect_code(7, "second edge after release, code 7 captured on the first");
        @(posedge clk);
        #0.5 expect_code(3, "third edge after release");
        group_end("reset between edges");

        // Reset across two edges while THERM keeps moving
        group_begin();
        cycle(thermometer(6), 6, "code 6 before reset");
        cycle(7'b0101111, 5, "bubble 0101111 before reset");
        @(posedge clk);
        #0.5 check("after the edge");
        #0.5 therm = thermometer(4);
        stated = 4;
        label = "code 4 while reset is asserted";
        #0.5 rst_n = 1'b0;
        #0.2 expect_code(0, "reset asserted with code 6 showing");
        cycle(thermometer(1), 1, "code 1 while reset is asserted");
        cycle(7'b1110111, 7, "bubble 1110111 while reset is asserted");
        @(posedge clk);
        #0.5 expect_code(0, "third edge under reset");
        #0.5 therm = thermometer(5);
        stated = 5;
        label = "code 5 after reset";
        #1.5 rst_n = 1'b1;
        #0.5 check("reset released");
        lfsr = 7'b0110100;
        repeat (24) begin
            cycle(lfsr, model_code(lfsr), $sformatf("LFSR vector %b after reset", lfsr));
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        end
        group_end("reset across edges");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

    // A bench that stalls must not pass
    initial begin
        #200000;
        $display("FAIL the bench did not finish within 200 us");
        $fatal(1, "time-out");
    end

endmodule
