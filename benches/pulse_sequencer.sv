`timescale 1ns/1ps

// the phase sequencer with the settings of one pulse bench case, so that d_cosim sees single-bit ports
module pulse_sequencer #(
    parameter int CATHODIC_FIRST = 0,
    parameter int TRAIN = 1,
    parameter int WAKE = 0,
    parameter int PHASE = 50,
    parameter int GAP = 10,
    parameter int REST = 4,
    parameter int CODE = 511,
    parameter int NEXT_CODE = 511
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic enable,
    output logic anodic,
    output logic cathodic,
    output logic code8, code7, code6, code5, code4, code3, code2, code1, code0,
    output logic busy
);

    logic [8:0] code;
    logic first_pulse_on;

    // code_in moves to NEXT_CODE once the first pulse has begun, so later pulses load it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            first_pulse_on <= 1'b0;
        else if (anodic || cathodic)
            first_pulse_on <= 1'b1;
    end

    stim_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cathodic_first(1'(CATHODIC_FIRST)),
        .train(8'(TRAIN)),
        .wake_cycles(8'(WAKE)),
        .phase_cycles(8'(PHASE)),
        .gap_cycles(8'(GAP)),
        .rest_cycles(8'(REST)),
        .code_in(first_pulse_on ? 9'(NEXT_CODE) : 9'(CODE)),
        .enable(enable),
        .anodic(anodic),
        .cathodic(cathodic),
        .code(code),
        .busy(busy)
    );

    assign {code8, code7, code6, code5, code4, code3, code2, code1, code0} = code;

endmodule
