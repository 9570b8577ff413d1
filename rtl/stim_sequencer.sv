`timescale 1ns/1ps

module stim_sequencer #(
    parameter int WAKE_MIN = 14,
    parameter int DEAD = 1,
    parameter int SETTLE = 5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cathodic_first,
    input  logic [7:0] train,
    input  logic [7:0] wake_cycles,
    input  logic [7:0] phase_cycles,
    input  logic [7:0] gap_cycles,
    input  logic [7:0] rest_cycles,
    input  logic [8:0] code_in,
    output logic       enable,
    output logic       anodic,
    output logic       cathodic,
    output logic [8:0] code,
    output logic       busy
);

    // the counter holds the longest interval less one
    localparam int LONGEST = (WAKE_MIN > DEAD + 255) ? WAKE_MIN : DEAD + 255;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WAKE = 3'd1;
    localparam logic [2:0] FIRST = 3'd2;
    localparam logic [2:0] GAP = 3'd3;
    localparam logic [2:0] SECOND = 3'd4;
    localparam logic [2:0] DRAIN = 3'd5;
    localparam logic [2:0] REST = 3'd6;

    logic [2:0] state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [7:0] pulses_left, pulses_left_next;
    logic [7:0] phase_length, gap_length, rest_length;
    logic cathodic_lead;
    logic start_last;
    logic request;

    logic enable_next, anodic_next, cathodic_next, busy_next, capture;
    logic [8:0] code_next;

    // interval lengths, less one
    logic [COUNT_BITS-1:0] wake_load, phase_load, gap_load, rest_load, drain_load;

    // the rest after the drain interval is at least SETTLE, so the code of the next pulse is
    // always loaded while no phase is on
    always_comb begin
        wake_load = (wake_cycles > WAKE_MIN) ? COUNT_BITS'(wake_cycles) - 1'b1 : COUNT_BITS'(WAKE_MIN - 1);
        phase_load = (phase_length == 8'd0) ? '0 : COUNT_BITS'(phase_length) - 1'b1;
        gap_load = COUNT_BITS'(gap_length) + COUNT_BITS'(DEAD - 1);
        rest_load = (rest_length > DEAD + SETTLE) ? COUNT_BITS'(rest_length) - COUNT_BITS'(DEAD + 1)
                                                  : COUNT_BITS'(SETTLE - 1);
        drain_load = COUNT_BITS'(DEAD - 1);
    end

    assign request = start && !start_last;

    // next state
    always_comb begin
        state_next = state;
        count_next = (count == '0) ? '0 : count - 1'b1;
        pulses_left_next = pulses_left;
        enable_next = enable;
        anodic_next = anodic;
        cathodic_next = cathodic;
        busy_next = busy;
        code_next = code;
        capture = 1'b0;

        case (state)
            IDLE: begin
                if (request) begin
                    state_next = WAKE;
                    count_next = wake_load;
                    pulses_left_next = (train == 8'd0) ? 8'd0 : train - 1'b1;
                    enable_next = 1'b1;
                    busy_next = 1'b1;
                    capture = 1'b1;
                end
            end

            // code loaded SETTLE cycles before the first phase of each pulse
            WAKE, REST: begin
                if (count == COUNT_BITS'(SETTLE))
                    code_next = code_in;
                if (count == '0) begin
                    state_next = FIRST;
                    count_next = phase_load;
                    anodic_next = !cathodic_lead;
                    cathodic_next = cathodic_lead;
                end
            end

            FIRST: begin
                if (count == '0) begin
                    state_next = GAP;
                    count_next = gap_load;
                    anodic_next = 1'b0;
                    cathodic_next = 1'b0;
                end
            end

            GAP: begin
                if (count == '0) begin
                    state_next = SECOND;
                    count_next = phase_load;
                    anodic_next = cathodic_lead;
                    cathodic_next = !cathodic_lead;
                end
            end

            SECOND: begin
                if (count == '0) begin
                    state_next = DRAIN;
                    count_next = drain_load;
                    anodic_next = 1'b0;
                    cathodic_next = 1'b0;
                end
            end

            // code held DEAD cycles past the second phase, then 0 until the next load
            DRAIN: begin
                if (count == '0) begin
                    code_next = '0;
                    if (pulses_left == 8'd0) begin
                        state_next = IDLE;
                        enable_next = 1'b0;
                        busy_next = 1'b0;
                    end else begin
                        state_next = REST;
                        count_next = rest_load;
                        pulses_left_next = pulses_left - 1'b1;
                        if (rest_load == COUNT_BITS'(SETTLE - 1))
                            code_next = code_in;
                    end
                end
            end

            default: begin
                state_next = IDLE;
                enable_next = 1'b0;
                anodic_next = 1'b0;
                cathodic_next = 1'b0;
                busy_next = 1'b0;
                code_next = '0;
            end
        endcase
    end

    // registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            pulses_left <= '0;
            phase_length <= '0;
            gap_length <= '0;
            rest_length <= '0;
            cathodic_lead <= 1'b0;
            start_last <= 1'b1;
            enable <= 1'b0;
            anodic <= 1'b0;
            cathodic <= 1'b0;
            busy <= 1'b0;
            code <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
            pulses_left <= pulses_left_next;
            start_last <= start;
            enable <= enable_next;
            anodic <= anodic_next;
            cathodic <= cathodic_next;
            busy <= busy_next;
            code <= code_next;
            if (capture) begin
                phase_length <= phase_cycles;
                gap_length <= gap_cycles;
                rest_length <= rest_cycles;
                cathodic_lead <= cathodic_first;
            end
        end
    end

endmodule
