`timescale 1ns/1ps

module syntax_error;

    initial begin
        $display("failures = 0")
        $finish;
    end

endmodule
