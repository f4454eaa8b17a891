// ============================================================================
// jabot_seq.sv   power sequencer of the driver's bias and holds
// ============================================================================

module jabot_seq #(
    parameter int SETTLE_CYCLES = 64,
    parameter int RAMP_CYCLES   = 128,
    parameter int STOP_CYCLES   = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bias_good,
    output logic bias_en,
    output logic gate_release,
    output logic out_release,
    output logic ready
);

    typedef enum logic [3:0] {
        OFF,
        START,
        SETTLE,
        RELEASE_GATES,
        RELEASE_OUT,
        ON,
        HOLD_OUT,
        HOLD_GATES,
        STOP
    } state_t;

    // wait counter, loaded with N - 1 on entry
    localparam int LONGEST = SETTLE_CYCLES > RAMP_CYCLES
                           ? (SETTLE_CYCLES > STOP_CYCLES ? SETTLE_CYCLES : STOP_CYCLES)
                           : (RAMP_CYCLES > STOP_CYCLES ? RAMP_CYCLES : STOP_CYCLES);
    localparam int WIDTH = LONGEST > 1 ? $clog2(LONGEST) : 1;
    localparam logic [WIDTH-1:0] SETTLE_LOAD = SETTLE_CYCLES - 1;
    localparam logic [WIDTH-1:0] RAMP_LOAD   = RAMP_CYCLES - 1;
    localparam logic [WIDTH-1:0] STOP_LOAD   = STOP_CYCLES - 1;

    // synchronised inputs
    logic en_s;
    logic bias_good_s;

    jabot_sync en_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (en),
        .q     (en_s)
    );

    jabot_sync bias_good_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (bias_good),
        .q     (bias_good_s)
    );

    state_t           state;
    state_t           next;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] load;
    logic [3:0]       outputs_next;
    logic             done;

    assign done = count == '0;

    // next state: bias-good lost, then en low, then the wait
    always_comb begin
        next = state;
        case (state)
            OFF: begin
                if (en_s) next = START;
            end
            START: begin
                if (!en_s) next = STOP;
                else if (bias_good_s) next = SETTLE;
            end
            SETTLE: begin
                if (!bias_good_s) next = START;
                else if (!en_s) next = STOP;
                else if (done) next = RELEASE_GATES;
            end
            RELEASE_GATES: begin
                if (!bias_good_s || !en_s) next = HOLD_GATES;
                else if (done) next = RELEASE_OUT;
            end
            RELEASE_OUT: begin
                if (!bias_good_s) next = HOLD_GATES;
                else if (!en_s) next = HOLD_OUT;
                else if (done) next = ON;
            end
            ON: begin
                if (!bias_good_s) next = HOLD_GATES;
                else if (!en_s) next = HOLD_OUT;
            end
            HOLD_OUT: begin
                if (!bias_good_s || done) next = HOLD_GATES;
            end
            HOLD_GATES: begin
                if (done) next = STOP;
            end
            STOP: begin
                if (done) next = OFF;
            end
            default: next = OFF;
        endcase
    end

    // wait and outputs of the next state
    always_comb begin
        case (next)
            SETTLE:        load = SETTLE_LOAD;
            RELEASE_GATES: load = RAMP_LOAD;
            RELEASE_OUT:   load = RAMP_LOAD;
            HOLD_OUT:      load = RAMP_LOAD;
            HOLD_GATES:    load = RAMP_LOAD;
            STOP:          load = STOP_LOAD;
            default:       load = '0;
        endcase
        // bias_en, gate_release, out_release, ready
        case (next)
            START:         outputs_next = 4'b1000;
            SETTLE:        outputs_next = 4'b1000;
            RELEASE_GATES: outputs_next = 4'b1100;
            RELEASE_OUT:   outputs_next = 4'b1110;
            ON:            outputs_next = 4'b1111;
            HOLD_OUT:      outputs_next = 4'b1100;
            HOLD_GATES:    outputs_next = 4'b1000;
            default:       outputs_next = 4'b0000;
        endcase
    end

    // Outputs are flops set from the next state, so no decode of the
    // state can glitch into the level shifters.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            {bias_en, gate_release, out_release, ready} <= 4'b0000;
        end else begin
            state <= next;
            if (next != state) count <= load;
            else if (!done) count <= count - 1'b1;
            {bias_en, gate_release, out_release, ready} <= outputs_next;
        end
    end

endmodule
