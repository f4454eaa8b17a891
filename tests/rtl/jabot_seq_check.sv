// ============================================================================
// jabot_seq_check.sv   one sequencer against a table model
// ============================================================================
`timescale 1ns / 1ps

// The model is the state table read as rules, the first that holds wins.
// It counts cycles up from each entry and keeps its own two-stage
// synchroniser pipes; it shares no code with the RTL.
module jabot_seq_check #(
    parameter string LABEL      = "main",
    parameter bit    DEFAULTS   = 1,
    parameter int    SETTLE     = 64,
    parameter int    RAMP       = 128,
    parameter int    STOP_WAIT  = 32
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic bias_good,
    input logic armed
);

    // model states
    localparam int S_OFF           = 0;
    localparam int S_START         = 1;
    localparam int S_SETTLE        = 2;
    localparam int S_RELEASE_GATES = 3;
    localparam int S_RELEASE_OUT   = 4;
    localparam int S_ON            = 5;
    localparam int S_HOLD_OUT      = 6;
    localparam int S_HOLD_GATES    = 7;
    localparam int S_STOP          = 8;
    localparam int STATES          = 9;

    // rule conditions
    localparam int C_EN        = 0;
    localparam int C_EN_LOW    = 1;
    localparam int C_GOOD      = 2;
    localparam int C_GOOD_LOST = 3;
    localparam int C_WAIT      = 4;
    localparam int RULES_MAX   = 32;
    localparam int REPORT_MAX  = 20;

    logic bias_en;
    logic gate_release;
    logic out_release;
    logic ready;

    if (DEFAULTS) begin : dut_defaults
        jabot_seq dut (.*);
    end else begin : dut_set
        jabot_seq #(
            .SETTLE_CYCLES (SETTLE),
            .RAMP_CYCLES   (RAMP),
            .STOP_CYCLES   (STOP_WAIT)
        ) dut (.*);
    end

    // state table
    logic [3:0] outputs_of [STATES];
    int       wait_of [STATES];
    int       rule_from [RULES_MAX];
    int       rule_condition [RULES_MAX];
    int       rule_to [RULES_MAX];
    int       rule_hits [RULES_MAX];
    int       rules = 0;

    // model
    int       state = S_OFF;
    int       elapsed = 0;
    logic [1:0] en_pipe = 2'b00;
    logic [1:0] good_pipe = 2'b00;

    // tallies
    int       failures = 0;
    int       xz = 0;
    int       checks = 0;
    realtime  edge_time = -1.0;
    realtime  change_time [4];

    task automatic add_rule(input int from, input int condition, input int to);
        rule_from[rules]      = from;
        rule_condition[rules] = condition;
        rule_to[rules]        = to;
        rule_hits[rules]      = 0;
        rules++;
    endtask

    initial begin
        // bias_en, gate_release, out_release, ready
        outputs_of[S_OFF]           = 4'b0000;
        outputs_of[S_START]         = 4'b1000;
        outputs_of[S_SETTLE]        = 4'b1000;
        outputs_of[S_RELEASE_GATES] = 4'b1100;
        outputs_of[S_RELEASE_OUT]   = 4'b1110;
        outputs_of[S_ON]            = 4'b1111;
        outputs_of[S_HOLD_OUT]      = 4'b1100;
        outputs_of[S_HOLD_GATES]    = 4'b1000;
        outputs_of[S_STOP]          = 4'b0000;
        foreach (wait_of[s]) wait_of[s] = 0;
        wait_of[S_SETTLE]        = SETTLE;
        wait_of[S_RELEASE_GATES] = RAMP;
        wait_of[S_RELEASE_OUT]   = RAMP;
        wait_of[S_HOLD_OUT]      = RAMP;
        wait_of[S_HOLD_GATES]    = RAMP;
        wait_of[S_STOP]          = STOP_WAIT;
        // rules in priority order within each state
        add_rule(S_OFF,           C_EN,        S_START);
        add_rule(S_START,         C_EN_LOW,    S_STOP);
        add_rule(S_START,         C_GOOD,      S_SETTLE);
        add_rule(S_SETTLE,        C_GOOD_LOST, S_START);
        add_rule(S_SETTLE,        C_EN_LOW,    S_STOP);
        add_rule(S_SETTLE,        C_WAIT,      S_RELEASE_GATES);
        add_rule(S_RELEASE_GATES, C_GOOD_LOST, S_HOLD_GATES);
        add_rule(S_RELEASE_GATES, C_EN_LOW,    S_HOLD_GATES);
        add_rule(S_RELEASE_GATES, C_WAIT,      S_RELEASE_OUT);
        add_rule(S_RELEASE_OUT,   C_GOOD_LOST, S_HOLD_GATES);
        add_rule(S_RELEASE_OUT,   C_EN_LOW,    S_HOLD_OUT);
        add_rule(S_RELEASE_OUT,   C_WAIT,      S_ON);
        add_rule(S_ON,            C_GOOD_LOST, S_HOLD_GATES);
        add_rule(S_ON,            C_EN_LOW,    S_HOLD_OUT);
        add_rule(S_HOLD_OUT,      C_GOOD_LOST, S_HOLD_GATES);
        add_rule(S_HOLD_OUT,      C_WAIT,      S_HOLD_GATES);
        add_rule(S_HOLD_GATES,    C_WAIT,      S_STOP);
        add_rule(S_STOP,          C_WAIT,      S_OFF);
    end

    function automatic string names(input int s);
        case (s)
            S_OFF:           return "OFF";
            S_START:         return "START";
            S_SETTLE:        return "SETTLE";
            S_RELEASE_GATES: return "RELEASE_GATES";
            S_RELEASE_OUT:   return "RELEASE_OUT";
            S_ON:            return "ON";
            S_HOLD_OUT:      return "HOLD_OUT";
            S_HOLD_GATES:    return "HOLD_GATES";
            S_STOP:          return "STOP";
            default:         return "unknown";
        endcase
    endfunction

    function automatic string pin_name(input int i);
        case (i)
            0:       return "bias_en";
            1:       return "gate_release";
            2:       return "out_release";
            default: return "ready";
        endcase
    endfunction

    function automatic string condition_name(input int c);
        case (c)
            C_EN:        return "en";
            C_EN_LOW:    return "en low";
            C_GOOD:      return "bias-good";
            C_GOOD_LOST: return "bias-good lost";
            default:     return "wait";
        endcase
    endfunction

    function automatic bit holds(input int condition);
        case (condition)
            C_EN:        return en_pipe[1] === 1'b1;
            C_EN_LOW:    return en_pipe[1] === 1'b0;
            C_GOOD:      return good_pipe[1] === 1'b1;
            C_GOOD_LOST: return good_pipe[1] === 1'b0;
            C_WAIT:      return wait_of[state] > 0 && elapsed >= wait_of[state];
            default:     return 0;
        endcase
    endfunction

    // one rising edge of the clock
    task automatic model_edge();
        bit taken;
        taken = 0;
        elapsed++;
        for (int r = 0; r < rules; r++) begin
            if (!taken && rule_from[r] == state && holds(rule_condition[r])) begin
                taken = 1;
                rule_hits[r]++;
                state   = rule_to[r];
                elapsed = 0;
            end
        end
        en_pipe   = {en_pipe[0], en};
        good_pipe = {good_pipe[0], bias_good};
    endtask

    task automatic model_reset();
        state     = S_OFF;
        elapsed   = 0;
        en_pipe   = 2'b00;
        good_pipe = 2'b00;
    endtask

    task automatic compare(input string when);
        logic [3:0] got;
        logic [3:0] want;
        got  = {bias_en, gate_release, out_release, ready};
        want = outputs_of[state];
        for (int i = 0; i < 4; i++) begin
            checks++;
            if (got[3-i] !== 1'b0 && got[3-i] !== 1'b1) xz++;
            if (got[3-i] !== want[3-i]) begin
                failures++;
                if (failures <= REPORT_MAX)
                    $display("mismatch %s at %0d ns %s in %s: %s is %b, model %b",
                             LABEL, $time, when, names(state), pin_name(i), got[3-i], want[3-i]);
            end
        end
    endtask

    function automatic int arcs_missed(input bit show);
        int missed;
        missed = 0;
        for (int r = 0; r < rules; r++) begin
            if (rule_hits[r] == 0) begin
                missed++;
                if (show)
                    $display("arc never taken %s: %s to %s on %s", LABEL, names(rule_from[r]),
                             names(rule_to[r]), condition_name(rule_condition[r]));
            end
        end
        return missed;
    endfunction

    // model follows the clock and the reset
    always @(posedge clk) begin
        edge_time = $realtime;
        if (rst_n === 1'b1) model_edge();
        else model_reset();
    end

    always @(negedge rst_n) begin
        edge_time = $realtime;
        model_reset();
        #1 if (armed) compare("1 ns into reset");
    end

    always @(negedge clk) begin
        if (armed) compare("at the falling edge");
    end

    // outputs move once, on a clock or reset edge
    for (genvar i = 0; i < 4; i++) begin : watch
        wire pin = i == 0 ? bias_en : i == 1 ? gate_release : i == 2 ? out_release : ready;
        initial change_time[i] = -1.0;
        always @(pin) begin
            if (armed) begin
                checks++;
                if ($realtime != edge_time || change_time[i] == $realtime) begin
                    failures++;
                    if (failures <= REPORT_MAX)
                        $display("glitch %s at %0d ns: %s moved away from an edge",
                                 LABEL, $time, pin_name(i));
                end
            end
            change_time[i] = $realtime;
        end
    end

endmodule
