// ============================================================================
// jabot_seq_tb.sv   sequencer paths checked every cycle
// ============================================================================
`timescale 1ns / 1ps

module jabot_seq_tb;

    localparam int HALF_NS       = 500;
    localparam int QUARTER_NS    = 250;
    localparam int SEED          = 1;
    localparam int RANDOM_CYCLES = 400000;
    localparam int CYCLE_LIMIT   = 3000000;
    localparam int SETTLE        = 64;
    localparam int RAMP          = 128;
    localparam int STOP_WAIT     = 32;
    localparam int BIAS_DELAY    = 20;
    localparam int REST_CYCLES   = 2 * SETTLE + 6 * RAMP + 2 * STOP_WAIT + 4 * BIAS_DELAY;

    // model state numbers, as in the checker
    localparam int S_OFF           = 0;
    localparam int S_START         = 1;
    localparam int S_SETTLE        = 2;
    localparam int S_RELEASE_GATES = 3;
    localparam int S_RELEASE_OUT   = 4;
    localparam int S_ON            = 5;
    localparam int S_HOLD_OUT      = 6;
    localparam int S_HOLD_GATES    = 7;
    localparam int S_STOP          = 8;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b0;
    logic bias_good = 1'b0;
    logic armed = 1'b0;

    // bias model: good some cycles after bias_en, lost with it
    bit   bias_follow = 1;
    int   bias_delay = BIAS_DELAY;
    int   bias_on_cycles = 0;

    int   cycles = 0;
    int   stimulus_errors = 0;
    int   seed = SEED;

    // the product's defaults, and short waits for the counter's ends
    jabot_seq_check #(.LABEL("main"), .DEFAULTS(1), .SETTLE(SETTLE), .RAMP(RAMP),
                      .STOP_WAIT(STOP_WAIT)) main (.*);
    jabot_seq_check #(.LABEL("short"), .DEFAULTS(0), .SETTLE(2), .RAMP(3),
                      .STOP_WAIT(1)) short (.*);

    // clock 1 MHz
    always #HALF_NS clk = ~clk;

    // watchdog by cycle count
    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("watchdog: %0d cycles without reaching the end", cycles);
            $fatal(1, "bench did not finish");
        end
    end

    always @(negedge clk) begin
        if (bias_follow) begin
            bias_on_cycles = main.outputs_of[main.state][3] ? bias_on_cycles + 1 : 0;
            bias_good = bias_on_cycles > bias_delay;
        end
    end

    task automatic tick(input int n);
        repeat (n) @(negedge clk);
    endtask

    // run until the main model reaches a state
    task automatic reach(input int target, input int limit, input string why);
        int n;
        n = 0;
        while (main.state != target && n < limit) begin
            tick(1);
            n++;
        end
        if (main.state != target) begin
            stimulus_errors++;
            $display("stimulus error at %0d ns: %s never reached %s", $time, why,
                     main.names(target));
        end
    endtask

    // asynchronous reset a quarter cycle after a falling edge
    task automatic pulse_reset(input int low_cycles);
        #QUARTER_NS rst_n = 1'b0;
        tick(low_cycles);
        #QUARTER_NS rst_n = 1'b1;
        tick(1);
    endtask

    task automatic restart();
        en          = 1'b0;
        bias_follow = 1;
        bias_delay  = BIAS_DELAY;
        pulse_reset(2);
        tick(3);
    endtask

    // bring the main model into a state and wait some cycles there
    task automatic enter(input int target, input int offset);
        restart();
        case (target)
            S_OFF: ;
            S_HOLD_OUT, S_HOLD_GATES, S_STOP: begin
                en = 1'b1;
                reach(S_ON, REST_CYCLES, "power-up");
                en = 1'b0;
            end
            default: en = 1'b1;
        endcase
        reach(target, REST_CYCLES, "entry");
        tick(offset);
    endtask

    function automatic int wait_in(input int s);
        case (s)
            S_SETTLE:                                                   return SETTLE;
            S_RELEASE_GATES, S_RELEASE_OUT, S_HOLD_OUT, S_HOLD_GATES:   return RAMP;
            S_STOP:                                                     return STOP_WAIT;
            S_START:                                                    return BIAS_DELAY + 2;
            default:                                                    return 0;
        endcase
    endfunction

    // offsets within a state; a change lands three edges after it is driven
    function automatic int offset_count(input int s);
        return wait_in(s) >= 8 ? 6 : 4;
    endfunction

    function automatic int offset_at(input int s, input int i);
        int n;
        n = wait_in(s);
        if (n >= 8) begin
            case (i)
                0:       return 0;
                1:       return 1;
                2:       return n / 2;
                3:       return n - 4;
                4:       return n - 3;
                default: return n - 2;
            endcase
        end
        case (i)
            0:       return 0;
            1:       return 1;
            2:       return 5;
            default: return 20;
        endcase
    endfunction

    // en and bias-good pulses in cycles; 0 holds the change
    function automatic int width_at(input int i);
        return i < 3 ? i + 1 : 0;
    endfunction

    task automatic toggle_en(input int width);
        en = ~en;
        if (width > 0) begin
            tick(width);
            en = ~en;
        end
    endtask

    task automatic drop_good(input int width);
        bias_follow = 0;
        bias_good   = 1'b0;
        if (width > 0) begin
            tick(width);
            bias_good = 1'b1;
        end
        // back to the bias model once the sequence has moved on
        tick(8);
        bias_follow    = 1;
        bias_on_cycles = 0;
    endtask

    task automatic raise_good(input int width);
        bias_follow = 0;
        bias_good   = 1'b1;
        if (width > 0) begin
            tick(width);
            bias_good = 1'b0;
        end
        tick(8);
        bias_follow    = 1;
        bias_on_cycles = 0;
    endtask

    initial begin
        // power-up with the reset low
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        armed = 1'b1;
        tick(3);
        #QUARTER_NS rst_n = 1'b1;
        tick(10);

        // enable, disable
        en = 1'b1;
        reach(S_ON, REST_CYCLES, "enable");
        tick(50);
        en = 1'b0;
        reach(S_OFF, REST_CYCLES, "disable");
        tick(10);

        // en toggled in every state of both sequences
        for (int s = S_OFF; s <= S_STOP; s++) begin
            for (int o = 0; o < offset_count(s); o++) begin
                for (int w = 0; w < 4; w++) begin
                    enter(s, offset_at(s, o));
                    toggle_en(width_at(w));
                    tick(REST_CYCLES);
                end
            end
        end

        // reset asserted in every state
        for (int s = S_OFF; s <= S_STOP; s++) begin
            for (int o = 0; o < offset_count(s); o++) begin
                for (int low = 1; low <= 3; low += 2) begin
                    enter(s, offset_at(s, o));
                    pulse_reset(low);
                    tick(REST_CYCLES);
                end
            end
        end

        // bias-good lost in every state where it is up
        for (int s = S_SETTLE; s <= S_HOLD_GATES; s++) begin
            for (int o = 0; o < offset_count(s); o++) begin
                for (int w = 0; w < 4; w++) begin
                    enter(s, offset_at(s, o));
                    drop_good(width_at(w));
                    tick(REST_CYCLES);
                end
            end
        end

        // bias-good early or spurious where it is down
        for (int w = 0; w < 4; w++) begin
            enter(S_OFF, 5);
            raise_good(width_at(w));
            tick(REST_CYCLES);
            enter(S_START, 2);
            raise_good(width_at(w));
            tick(REST_CYCLES);
            enter(S_STOP, 5);
            raise_good(width_at(w));
            tick(REST_CYCLES);
        end

        // bias-good that never comes, then late, then never again
        restart();
        bias_follow = 0;
        bias_good   = 1'b0;
        en          = 1'b1;
        tick(5000);
        if (main.state != S_START) begin
            stimulus_errors++;
            $display("stimulus error: the wait for bias-good left START");
        end
        bias_follow = 1;
        reach(S_ON, REST_CYCLES, "late bias-good");
        bias_follow = 0;
        bias_good   = 1'b0;
        tick(5000);
        en = 1'b0;
        reach(S_OFF, REST_CYCLES, "disable without bias");
        tick(10);

        // random stimulus with a fixed seed
        restart();
        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if ($unsigned($random(seed)) % 400 == 0) en = ~en;
            if ($unsigned($random(seed)) % 900 == 0) begin
                en = ~en;
                tick(1 + $unsigned($random(seed)) % 3);
                en = ~en;
            end
            if (bias_follow) begin
                if ($unsigned($random(seed)) % 1500 == 0) bias_follow = 0;
            end else begin
                if ($unsigned($random(seed)) % 120 == 0) bias_good = ~bias_good;
                if ($unsigned($random(seed)) % 700 == 0) begin
                    bias_follow    = 1;
                    bias_delay     = $unsigned($random(seed)) % 80;
                    bias_on_cycles = 0;
                end
            end
            if ($unsigned($random(seed)) % 20000 == 0) pulse_reset(1 + $unsigned($random(seed)) % 3);
            tick(1);
        end
        tick(REST_CYCLES);

        $display("failures = %0d", main.failures + short.failures + stimulus_errors);
        $display("xz_outputs = %0d", main.xz + short.xz);
        $display("checks = %0d", main.checks + short.checks);
        $display("arcs_missed = %0d", main.arcs_missed(1));
        $display("cycles = %0d", cycles);
        $display("end of jabot_seq_tb");
        $finish;
    end

endmodule
