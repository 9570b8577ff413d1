`timescale 1ns/1ps

module no_finish;

    initial begin
        #10;
        $display("cycles = 1");
        $display("failures = 0");
    end

endmodule
