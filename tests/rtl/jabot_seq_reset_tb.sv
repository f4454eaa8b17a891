// ============================================================================
// jabot_seq_reset_tb.sv   sequencer outputs in and after reset
// ============================================================================
`timescale 1ns / 1ps

// Every output must be low while the reset is held, with or without a
// clock and whatever the inputs carry, and never X or Z after it.
module jabot_seq_reset_tb;

    localparam int HALF_NS      = 500;
    localparam int SEED         = 1;
    localparam int AFTER_CYCLES = 20000;
    localparam int REPORT_MAX   = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic bias_good;
    logic bias_en;
    logic gate_release;
    logic out_release;
    logic ready;
    bit   clock_on = 0;

    int   failures = 0;
    int   xz = 0;
    int   checks = 0;
    int   seed = SEED;

    jabot_seq dut (.*);

    // clock 1 MHz, stopped at will
    always #HALF_NS if (clock_on || clk) clk = ~clk;

    // want: 0 or 1 for a value, -1 for any known level
    task automatic check(input int want, input string when);
        logic [3:0] got;
        got = {bias_en, gate_release, out_release, ready};
        for (int i = 3; i >= 0; i--) begin
            checks++;
            if (got[i] !== 1'b0 && got[i] !== 1'b1) begin
                xz++;
                failures++;
                if (failures <= REPORT_MAX)
                    $display("X or Z at %0d ns %s: output %0d is %b", $time, when, 3 - i, got[i]);
            end else if (want >= 0 && got[i] !== want[0]) begin
                failures++;
                if (failures <= REPORT_MAX)
                    $display("wrong level at %0d ns %s: output %0d is %b", $time, when, 3 - i, got[i]);
            end
        end
    endtask

    task automatic random_inputs();
        en        = $random(seed);
        bias_good = $random(seed);
    endtask

    // inputs left as they are, or random at each falling edge
    task automatic run_checked(input int n, input int want, input bit randomise,
                               input string when);
        repeat (n) begin
            @(posedge clk);
            #1 check(want, when);
            @(negedge clk);
            check(want, when);
            if (randomise) random_inputs();
        end
    endtask

    initial begin
        // reset at power-up, no clock, unknown inputs
        rst_n     = 1'bx;
        en        = 1'bx;
        bias_good = 1'bz;
        #1 rst_n = 1'b0;
        #1 check(0, "in reset before any clock");
        #300 check(0, "in reset before any clock");

        // clock in reset with unknown then random inputs
        clock_on = 1;
        run_checked(4, 0, 0, "in reset with unknown inputs");
        run_checked(20, 0, 1, "in reset with random inputs");

        // known inputs, release between edges
        random_inputs();
        #250 rst_n = 1'b1;
        #1 check(-1, "just after reset");
        run_checked(AFTER_CYCLES, -1, 1, "after reset");

        // held high long enough to reach ready
        en        = 1'b1;
        bias_good = 1'b1;
        repeat (600) @(negedge clk);
        check(1, "on after enable");

        // reset with the clock stopped
        @(negedge clk);
        clock_on = 0;
        #300 rst_n = 1'b0;
        #1 check(0, "in reset with the clock stopped");
        #1000 check(0, "in reset with the clock stopped");
        en        = 1'bx;
        bias_good = 1'bx;
        #1000 check(0, "in reset with the clock stopped");
        clock_on = 1;
        run_checked(5, 0, 0, "in reset with unknown inputs");
        random_inputs();
        #250 rst_n = 1'b1;
        run_checked(AFTER_CYCLES, -1, 1, "after the second reset");

        $display("failures = %0d", failures);
        $display("xz_outputs = %0d", xz);
        $display("checks = %0d", checks);
        $display("end of jabot_seq_reset_tb");
        $finish;
    end

endmodule
