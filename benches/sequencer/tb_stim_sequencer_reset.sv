`timescale 1ns/1ps

module tb_stim_sequencer_reset;

    localparam real PERIOD = 1000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'bx;
    logic cathodic_first = 1'bx;
    logic [7:0] train = 'x;
    logic [7:0] wake_cycles = 'x;
    logic [7:0] phase_cycles = 'x;
    logic [7:0] gap_cycles = 'x;
    logic [7:0] rest_cycles = 'x;
    logic [8:0] code_in = 'x;
    logic enable, anodic, cathodic, busy;
    logic [8:0] code;

    stim_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cathodic_first(cathodic_first),
        .train(train), .wake_cycles(wake_cycles), .phase_cycles(phase_cycles),
        .gap_cycles(gap_cycles), .rest_cycles(rest_cycles), .code_in(code_in),
        .enable(enable), .anodic(anodic), .cathodic(cathodic), .code(code), .busy(busy)
    );

    bit clock_running = 0;
    always #(PERIOD / 2) if (clock_running) clk = !clk;

    int checks = 0;
    int unknown_outputs = 0;
    int failures = 0;

    // count every output bit that is x or z, and every known bit that reset left high
    task automatic check(input string when, input bit in_reset);
        logic [12:0] outputs;
        outputs = {enable, anodic, cathodic, code, busy};
        checks++;
        foreach (outputs[i]) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("%s: output bit %0d is %b", when, i, outputs[i]);
            end
        end
        if (in_reset && outputs !== '0) begin
            failures++;
            $display("%s: outputs %b under reset", when, outputs);
        end
    endtask

    initial begin
        // An rst_n that is low from time zero raises no negedge event, so the flops would stay
        // unknown until the first clock edge. Reset is asserted at 1 ns instead, as at power-up.
        #1;
        rst_n = 0;
        #1;
        check("reset before any clock edge", 1);

        // clock running, reset still held
        clock_running = 1;
        repeat (3) begin
            @(negedge clk);
            check("reset held with the clock running", 1);
        end

        // release between edges with the inputs driven
        start = 0;
        cathodic_first = 0;
        train = 2;
        wake_cycles = 0;
        phase_cycles = 2;
        gap_cycles = 1;
        rest_cycles = 1;
        code_in = 9'h1a5;
        #(PERIOD / 4);
        rst_n = 1;
        #1;
        check("just after release", 0);
        repeat (3) begin
            @(negedge clk);
            check("idle after release", 0);
        end

        // one train, then reset in its middle
        start = 1;
        repeat (14) begin
            @(negedge clk);
            check("train after release", 0);
        end
        #(PERIOD / 4);
        rst_n = 0;
        #1;
        check("reset in a train", 1);
        @(negedge clk);
        check("reset in a train with the clock running", 1);
        #(PERIOD / 3);
        rst_n = 1;
        repeat (5) begin
            @(negedge clk);
            check("idle after the second release", 0);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
