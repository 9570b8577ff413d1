`timescale 1ns/1ps

module tb_stim_sequencer;

    parameter int WAKE_MIN = 14;
    parameter int DEAD = 1;
    parameter int SETTLE = 5;
    parameter int SEED = 1;
    parameter int RANDOM_TRAINS = 300;

    localparam real PERIOD = 1000.0;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic cathodic_first = 1'b0;
    logic [7:0] train = '0;
    logic [7:0] wake_cycles = '0;
    logic [7:0] phase_cycles = '0;
    logic [7:0] gap_cycles = '0;
    logic [7:0] rest_cycles = '0;
    logic [8:0] code_in = '0;
    logic enable, anodic, cathodic, busy;
    logic [8:0] code;

    stim_sequencer #(.WAKE_MIN(WAKE_MIN), .DEAD(DEAD), .SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .cathodic_first(cathodic_first),
        .train(train), .wake_cycles(wake_cycles), .phase_cycles(phase_cycles),
        .gap_cycles(gap_cycles), .rest_cycles(rest_cycles), .code_in(code_in),
        .enable(enable), .anodic(anodic), .cathodic(cathodic), .code(code), .busy(busy)
    );

    always #(PERIOD / 2) clk = !clk;

    int seed = SEED;
    int cycles = 0;
    int mismatches = 0;
    int property_failures = 0;
    int coverage_holes = 0;
    int reports = 0;

    function automatic int maximum(int a, int b);
        return (a > b) ? a : b;
    endfunction

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic report(input string text);
        if (reports < REPORT_LIMIT)
            $display("cycle %0d: %s", cycles, text);
        reports++;
    endtask

    // reference model, as a timeline from the accepting edge
    bit model_active = 0;
    bit model_last_start = 1;
    int model_offset, model_wake, model_phase, model_gap, model_rest, model_pulses, model_period, model_end;
    bit model_cathodic_first;
    logic [8:0] model_code = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_active = 0;
            model_last_start = 1;
            model_code = '0;
        end else begin
            if (model_active) begin
                model_offset++;
                if (model_offset == model_end) begin
                    model_active = 0;
                    model_code = '0;
                end else if (model_offset >= model_wake - SETTLE
                             && (model_offset - model_wake + SETTLE) % model_period == 0
                             && (model_offset - model_wake + SETTLE) / model_period < model_pulses) begin
                    model_code = code_in;
                end else if (model_offset >= model_wake + 2 * model_phase + model_gap + DEAD
                             && (model_offset - model_wake - 2 * model_phase - model_gap - DEAD)
                                % model_period == 0) begin
                    model_code = '0;
                end
            end else if (start && !model_last_start) begin
                model_active = 1;
                model_offset = 0;
                model_wake = maximum(wake_cycles, WAKE_MIN);
                model_phase = maximum(phase_cycles, 1);
                model_gap = DEAD + gap_cycles;
                model_rest = maximum(rest_cycles, DEAD + SETTLE);
                model_pulses = maximum(train, 1);
                model_period = 2 * model_phase + model_gap + model_rest;
                model_end = model_wake + (model_pulses - 1) * model_period + 2 * model_phase + model_gap + DEAD;
                model_cathodic_first = cathodic_first;
                model_code = '0;
            end
            model_last_start = start;
        end
    end

    function automatic logic [12:0] model_outputs();
        int position;
        logic first, second;
        if (!model_active)
            return '0;
        first = 0;
        second = 0;
        if (model_offset >= model_wake) begin
            position = (model_offset - model_wake) % model_period;
            first = position < model_phase;
            second = position >= model_phase + model_gap && position < 2 * model_phase + model_gap;
        end
        // enable, anodic, cathodic, code, busy
        return {1'b1, model_cathodic_first ? second : first, model_cathodic_first ? first : second,
                model_code, 1'b1};
    endfunction

    // property monitor on the outputs alone
    logic last_anodic = 0, last_cathodic = 0, last_busy = 0, last_enable = 0;
    logic [8:0] last_code = '0;
    bit last_start_sampled = 1;
    int since_enable, run_length, idle_length, phases_seen;
    bit in_phase, awaiting_second;
    int watch_wake, watch_phase, watch_gap, watch_rest, watch_pulses;
    bit watch_cathodic_first;

    // coverage
    int trains_started, trains_finished, anodic_first_trains, cathodic_first_trains;
    int single_trains, long_trains, ignored_requests, resets_in_train, phases_checked;
    int edge_zero[5], edge_full[5];

    task automatic monitor_reset();
        last_anodic = 0;
        last_cathodic = 0;
        last_busy = 0;
        last_enable = 0;
        last_code = '0;
        last_start_sampled = 1;
        in_phase = 0;
        awaiting_second = 0;
    endtask

    task automatic property_failure(input string text);
        property_failures++;
        report(text);
    endtask

    task automatic watch_outputs();
        bit phase_on;
        phase_on = anodic || cathodic;

        if (anodic && cathodic)
            property_failure("both phases asserted");
        if ((last_anodic && cathodic) || (last_cathodic && anodic))
            property_failure("phases on adjacent cycles");
        if (enable !== busy)
            property_failure("enable and busy differ");
        if (!busy && (anodic || cathodic || code != 0))
            property_failure("outputs not in power-down while idle");

        // train start
        if (busy && !last_busy) begin
            if (!(start && !last_start_sampled))
                property_failure("train started without a rising request");
            trains_started++;
            since_enable = 0;
            phases_seen = 0;
            idle_length = 0;
            in_phase = 0;
            awaiting_second = 0;
            watch_wake = maximum(wake_cycles, WAKE_MIN);
            watch_phase = maximum(phase_cycles, 1);
            watch_gap = DEAD + gap_cycles;
            watch_rest = maximum(rest_cycles, DEAD + SETTLE);
            if (code != 0)
                property_failure("code not 0 when enable rises");
            watch_pulses = maximum(train, 1);
            watch_cathodic_first = cathodic_first;
            if (cathodic_first) cathodic_first_trains++; else anodic_first_trains++;
            if (watch_pulses == 1) single_trains++; else long_trains++;
            foreach (edge_zero[i]) begin
                int value;
                value = (i == 0) ? train : (i == 1) ? wake_cycles : (i == 2) ? phase_cycles
                      : (i == 3) ? gap_cycles : rest_cycles;
                if (value == 0) edge_zero[i]++;
                if (value == 255) edge_full[i]++;
            end
        end else if (busy && last_busy && start && !last_start_sampled) begin
            ignored_requests++;
        end

        if (busy && last_busy) begin
            since_enable++;

            // phase starts
            if (phase_on && !in_phase) begin
                if (since_enable < WAKE_MIN)
                    property_failure($sformatf("phase after %0d cycles of wake-up", since_enable));
                if (phases_seen == 0) begin
                    if (since_enable != watch_wake)
                        property_failure($sformatf("wake-up of %0d cycles, expected %0d", since_enable, watch_wake));
                end else if (awaiting_second) begin
                    if (idle_length != watch_gap)
                        property_failure($sformatf("gap of %0d cycles, expected %0d", idle_length, watch_gap));
                end else if (idle_length != watch_rest) begin
                    property_failure($sformatf("rest of %0d cycles, expected %0d", idle_length, watch_rest));
                end
                if (anodic != (awaiting_second ? watch_cathodic_first : !watch_cathodic_first))
                    property_failure("phase out of order");
                in_phase = 1;
                run_length = 0;
                phases_seen++;
            end

            // phase ends
            if (!phase_on && in_phase) begin
                if (run_length != watch_phase)
                    property_failure($sformatf("phase of %0d cycles, expected %0d", run_length, watch_phase));
                in_phase = 0;
                awaiting_second = !awaiting_second;
                idle_length = 0;
            end

            if (in_phase) run_length++; else idle_length++;

            // code 0 outside pulses, loaded SETTLE cycles before a first phase, held to DEAD after the second
            if (in_phase || awaiting_second) begin
                if (code != last_code)
                    property_failure("code changed during a phase or a gap");
            end else begin
                int position, load_at, clear_at;
                position = (phases_seen == 0) ? since_enable : idle_length - 1;
                load_at = ((phases_seen == 0) ? watch_wake : watch_rest) - SETTLE;
                clear_at = (phases_seen == 0) ? 0 : DEAD;
                if (position < clear_at || position > load_at) begin
                    if (code != last_code)
                        property_failure($sformatf("code changed %0d cycles into a wake-up or rest", position));
                end else if (position < load_at && code != 0) begin
                    property_failure($sformatf("code %0d outside a pulse", code));
                end
            end
            if (phases_seen > 2 * watch_pulses)
                property_failure("more pulses than the train holds");
        end

        // train end
        if (!busy && last_busy) begin
            if (in_phase || awaiting_second || phases_seen != 2 * watch_pulses)
                property_failure($sformatf("train ended after %0d phases, expected %0d", phases_seen, 2 * watch_pulses));
            else if (idle_length != DEAD)
                property_failure($sformatf("power-down %0d cycles after the last phase, expected %0d", idle_length, DEAD));
            trains_finished++;
        end

        if (phase_on) phases_checked++;
        last_anodic = anodic;
        last_cathodic = cathodic;
        last_busy = busy;
        last_enable = enable;
        last_code = code;
        last_start_sampled = start;
    endtask

    // one cycle: check at the falling edge, before new inputs are driven
    task automatic step();
        logic [12:0] expected, actual;
        @(negedge clk);
        cycles++;
        expected = model_outputs();
        actual = {enable, anodic, cathodic, code, busy};
        if (actual !== expected) begin
            mismatches++;
            report($sformatf("outputs %b, model %b (enable anodic cathodic code busy)", actual, expected));
        end
        watch_outputs();
    endtask

    task automatic scramble(input bit toggle_start);
        code_in = pick(0, 511);
        cathodic_first = pick(0, 1);
        train = pick(0, 255);
        wake_cycles = pick(0, 255);
        phase_cycles = pick(0, 255);
        gap_cycles = pick(0, 255);
        rest_cycles = pick(0, 255);
        if (toggle_start && pick(0, 3) == 0)
            start = !start;
    endtask

    // a train from one request, inputs scrambled while it runs
    task automatic run_train(input int pulses, input int wake, input int phase, input int gap,
                             input int rest, input bit order, input int reset_after = -1);
        int limit, elapsed;
        start = 0;
        repeat (pick(1, 3)) step();
        train = pulses;
        wake_cycles = wake;
        phase_cycles = phase;
        gap_cycles = gap;
        rest_cycles = rest;
        cathodic_first = order;
        code_in = pick(0, 511);
        start = 1;
        step();
        if (!busy)
            property_failure("request while idle not taken");

        limit = maximum(wake, WAKE_MIN) + maximum(pulses, 1)
              * (2 * maximum(phase, 1) + DEAD + gap + maximum(rest, DEAD + SETTLE)) + DEAD + 4;
        elapsed = 0;
        while (model_active || busy) begin
            scramble(1);
            if (elapsed == reset_after) begin
                if (busy) resets_in_train++;
                reset_pulse();
            end
            step();
            elapsed++;
            if (elapsed > limit) begin
                property_failure("train did not end");
                reset_pulse();
                break;
            end
        end
    endtask

    // asynchronous reset between clock edges, with start held high across it
    task automatic reset_pulse();
        #(PERIOD / 4);
        rst_n = 0;
        #1;
        if ({enable, anodic, cathodic, code, busy} !== '0)
            property_failure("outputs not cleared at once by reset");
        monitor_reset();
        start = 1;
        @(negedge clk);
        #(PERIOD / 3);
        rst_n = 1;
    endtask

    initial begin
        int i;

        // leave reset between edges
        #(PERIOD * 2.3);
        rst_n = 1;
        repeat (3) step();

        // directed trains: pulses, wake, phase, gap, rest, cathodic first
        run_train(1, 0, 0, 0, 0, 0);
        run_train(1, 0, 0, 0, 0, 1);
        run_train(3, 10, 5, 2, 7, 0);
        run_train(3, 10, 5, 2, 7, 1);
        run_train(0, WAKE_MIN - 1, 1, 0, 1, 0);
        run_train(2, WAKE_MIN + 1, 3, 0, 0, 1);
        run_train(4, 1, 2, 0, DEAD, 0);
        run_train(2, 255, 255, 255, 255, 0);
        run_train(255, 12, 0, 0, 0, 1);
        run_train(6, 20, 4, 1, 2, 0);

        // reset in the middle of a train, and just after enable rises
        run_train(3, 12, 6, 3, 4, 1, 30);
        run_train(2, 15, 2, 0, 0, 0, 1);
        run_train(2, 0, 1, 1, 1, 1, WAKE_MIN + 2);

        // fixed-seed random trains, short ones mostly
        for (i = 0; i < RANDOM_TRAINS; i++) begin
            run_train(pick(0, 1) ? pick(0, 4) : pick(0, 255) / 32,
                      pick(0, 3) == 0 ? pick(0, 255) : pick(0, 24),
                      pick(0, 7) == 0 ? pick(0, 255) : pick(0, 8),
                      pick(0, 7) == 0 ? pick(0, 255) : pick(0, 5),
                      pick(0, 7) == 0 ? pick(0, 255) : pick(0, 6),
                      pick(0, 1),
                      pick(0, 15) == 0 ? pick(0, 60) : -1);
        end

        // start held high through reset starts nothing
        reset_pulse();
        repeat (5) step();
        if (busy)
            property_failure("train started without a rising request");
        start = 0;
        repeat (3) step();

        // coverage
        if (anodic_first_trains == 0) coverage_holes++;
        if (cathodic_first_trains == 0) coverage_holes++;
        if (single_trains == 0) coverage_holes++;
        if (long_trains == 0) coverage_holes++;
        if (ignored_requests == 0) coverage_holes++;
        if (resets_in_train == 0) coverage_holes++;
        foreach (edge_zero[j]) begin
            if (edge_zero[j] == 0) coverage_holes++;
            if (edge_full[j] == 0) coverage_holes++;
        end

        $display("trains: %0d started, %0d finished, %0d anodic first, %0d cathodic first, %0d single, %0d longer",
                 trains_started, trains_finished, anodic_first_trains, cathodic_first_trains,
                 single_trains, long_trains);
        $display("requests ignored while busy: %0d, resets in a train: %0d, phase cycles checked: %0d",
                 ignored_requests, resets_in_train, phases_checked);
        $display("edge values 0 and 255 (train wake phase gap rest): %0d %0d, %0d %0d, %0d %0d, %0d %0d, %0d %0d",
                 edge_zero[0], edge_full[0], edge_zero[1], edge_full[1], edge_zero[2], edge_full[2],
                 edge_zero[3], edge_full[3], edge_zero[4], edge_full[4]);
        $display("cycles = %0d", cycles);
        $display("mismatches = %0d", mismatches);
        $display("property_failures = %0d", property_failures);
        $display("coverage_holes = %0d", coverage_holes);
        $display("failures = %0d", mismatches + property_failures + coverage_holes);
        $finish;
    end

endmodule
