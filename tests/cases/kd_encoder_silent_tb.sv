`timescale 1ns/100ps

// Bench that runs and prints no figure, for the driver tests
module kd_encoder_silent_tb;

    initial begin
        $display("no checks were run");
        $finish(0);
    end

endmodule
