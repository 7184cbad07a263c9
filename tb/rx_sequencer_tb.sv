// ==========================================================================
// rx_sequencer_tb.sv    self-checking bench of the self-test sequencer
// ==========================================================================

`timescale 1ns / 1ps

module rx_sequencer_tb;

    // ----------------------------------------------------------------------
    // Timing and parts
    // ----------------------------------------------------------------------

    localparam real PERIOD       = 20.0;
    localparam int  VALID_CYCLES = 40;
    localparam int  TEST_CYCLES  = 32;
    localparam int  PULSE_CYCLES = 4;
    localparam int  IDLE_CYCLES  = 10;
    localparam real SETTLE       = 3.0;
    localparam real DECIDE       = 1.0;

    localparam int  FOLLOWS      = 0;
    localparam int  STUCK_LOW    = 1;
    localparam int  STUCK_HIGH   = 2;
    localparam int  INVERTED     = 3;
    localparam int  HOLDS_FIRST  = 4;
    localparam int  BLIND_HIGH   = 5;
    localparam int  ONE_WRONG    = 6;
    localparam int  LOW_GAIN     = 7;

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------

    logic clk        = 1'b0;
    logic rst_n;
    logic test_start = 1'b0;
    logic dout;
    wire  test_en;
    wire  step_pol;
    wire  threshold;
    wire  clk_cmp;
    wire  test_pass;

    rx_sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .test_start (test_start),
        .dout       (dout),
        .test_en    (test_en),
        .step_pol   (step_pol),
        .threshold  (threshold),
        .clk_cmp    (clk_cmp),
        .test_pass  (test_pass)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ----------------------------------------------------------------------
    // Analog path model
    // ----------------------------------------------------------------------

    // Decision n of a test is the comparator's n-th clk_cmp edge. A FOLLOWS
    // part with a lag decides on the step seen that many edges earlier, and
    // ONE_WRONG inverts one decision only. A LOW_GAIN part has an output step
    // between the comparator's offset and V_T, so it reads the sign right
    // against a zero reference and wrong against V_T. Its setting picks the
    // steps that fall short: 0 both, 1 the positive only, 2 the negative only.
    int   part     = FOLLOWS;
    int   setting  = 0;
    int   decisions;
    logic seen       [1:64];
    logic referenced [1:64];
    logic step;
    logic reference;
    logic decision = 1'b0;

    assign #(SETTLE) step      = test_en ? step_pol  : 1'bx;
    assign #(SETTLE) reference = test_en ? threshold : 1'bx;

    function automatic logic short_step(input int n);
        case (setting)
            0:       return 1'b1;
            1:       return seen[n];
            2:       return ~seen[n];
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic decide(input int n);
        case (part)
            FOLLOWS:     return n > setting ? seen[n - setting] : 1'b0;
            INVERTED:    return ~seen[n];
            HOLDS_FIRST: return seen[1];
            BLIND_HIGH:  return 1'b1;
            ONE_WRONG:   return seen[n] ^ (n == setting);
            LOW_GAIN:    return seen[n] ^ (referenced[n] & short_step(n));
            default:     return 1'b0;
        endcase
    endfunction

    always @(posedge test_en) decisions = 0;

    always @(posedge clk_cmp) begin
        decisions = decisions + 1;
        seen[decisions]       = step;
        referenced[decisions] = reference;
        decision <= #(DECIDE) decide(decisions);
    end

    // The comparator's latch is forced low while test_en is low
    always_comb
        case (part)
            STUCK_LOW:  dout = 1'b0;
            STUCK_HIGH: dout = 1'b1;
            default:    dout = decision & test_en;
        endcase

    // ----------------------------------------------------------------------
    // Monitors
    // ----------------------------------------------------------------------

    int gated_edges       = 0;
    int test_en_rises     = 0;
    int stale_pass        = 0;
    int unknown_reads     = 0;
    int stray_threshold   = 0;
    int phase_differences = 0;

    always @(posedge clk_cmp) gated_edges++;
    always @(posedge test_en) test_en_rises++;

    always @(negedge clk) begin
        if (test_en === 1'b1 && test_pass !== 1'b0)
            stale_pass++;
        if (test_en !== 1'b1 && threshold !== 1'b0)
            stray_threshold++;
        if (rst_n === 1'b1 && !(known(test_en) && known(step_pol) && known(threshold) &&
                                known(clk_cmp) && known(test_pass)))
            unknown_reads++;
    end

    // Decision n sees the levels of test cycle n - 1, because the sequencer
    // changes them on the same edge
    always @(posedge clk_cmp) begin
        #0;
        if (decisions > TEST_CYCLES ||
            seen[decisions] !== ((decisions - 1) % 16 < 8) ||
            referenced[decisions] !== (decisions - 1 >= 16))
            phase_differences++;
    end

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (ok) begin
            $display("pass  %s", what);
        end else begin
            failures++;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic bit at_reset_level();
        return test_en === 1'b0 && step_pol === 1'b0 && threshold === 1'b0 &&
               clk_cmp === 1'b0 && test_pass === 1'b0;
    endfunction

    function automatic string levels();
        return $sformatf("test_en %b, step_pol %b, threshold %b, clk_cmp %b, test_pass %b",
                         test_en, step_pol, threshold, clk_cmp, test_pass);
    endfunction

    // ----------------------------------------------------------------------
    // One self-test
    // ----------------------------------------------------------------------

    // test_start rises phase ns after a rising clk edge and stays high for
    // high_cycles. again_at > 0 pulses it once more that many cycles after
    // the first rise, while the test runs.
    task automatic run(input string name, input int kind, input int value, input bit expected,
                       input real phase, input int high_cycles = PULSE_CYCLES,
                       input int again_at = 0);
        int edges_at_valid;
        logic pass_at_valid;

        part    = kind;
        setting = value;
        @(posedge clk);
        #(phase);
        gated_edges       = 0;
        test_en_rises     = 0;
        stale_pass        = 0;
        phase_differences = 0;

        fork
            begin
                test_start = 1'b1;
                #(high_cycles * PERIOD) test_start = 1'b0;
                if (again_at > 0) begin
                    #((again_at - high_cycles) * PERIOD) test_start = 1'b1;
                    #(2 * PERIOD) test_start = 1'b0;
                end
            end
            begin
                #(VALID_CYCLES * PERIOD);
                edges_at_valid = gated_edges;
                pass_at_valid  = test_pass;
                check(test_en_rises == 1,
                      $sformatf("%s: test_en asserted %0d times, expected once", name, test_en_rises));
                check(test_en === 1'b0,
                      $sformatf("%s: test_en %b %0d cycles after test_start, expected 0",
                                name, test_en, VALID_CYCLES));
                check(test_pass === expected,
                      $sformatf("%s: test_pass %b %0d cycles after test_start, expected %b",
                                name, test_pass, VALID_CYCLES, expected));
                check(gated_edges == TEST_CYCLES,
                      $sformatf("%s: %0d comparator clocks, expected %0d", name, gated_edges, TEST_CYCLES));
                check(phase_differences == 0,
                      $sformatf("%s: step and threshold of the phase table at every decision, %0d differ",
                                name, phase_differences));
                check(stale_pass == 0,
                      $sformatf("%s: test_pass high on %0d cycles of the test, expected none",
                                name, stale_pass));

                #(IDLE_CYCLES * PERIOD);
                check(gated_edges == edges_at_valid && test_en_rises == 1 && test_en === 1'b0,
                      $sformatf("%s: idle for %0d cycles after the test", name, IDLE_CYCLES));
                check(test_pass === pass_at_valid,
                      $sformatf("%s: test_pass held at %b after the test", name, pass_at_valid));
            end
        join
    endtask

    // ----------------------------------------------------------------------
    // Reset during a test
    // ----------------------------------------------------------------------

    // rst_n falls phase ns after the rising clk edge at which the test has
    // run for cycles, and is released after HOLD cycles. pol and level are
    // the step_pol and threshold of the phase that is cut short.
    task automatic reset_in_test(input string name, input int cycles, input real phase,
                                 input logic pol, input logic level);
        localparam int HOLD = 5;
        int edges_at_reset;
        bit held;

        part    = FOLLOWS;
        setting = 0;
        @(posedge clk);
        #3;
        test_start = 1'b1;
        for (int waited = 0; waited < 5 && test_en !== 1'b1; waited++) begin
            @(posedge clk);
            #1;
        end
        repeat (cycles) @(posedge clk);
        #(phase);
        check(test_en === 1'b1 && step_pol === pol && threshold === level,
              $sformatf("%s: test running in its phase when rst_n falls (%s)", name, levels()));

        rst_n = 1'b0;
        test_start = 1'b0;
        #0.5;
        check(test_en === 1'b0 && step_pol === 1'b0 && threshold === 1'b0 && test_pass === 1'b0,
              $sformatf("%s: registers at reset level 0.5 ns after rst_n falls (%s)", name, levels()));

        // A clk_cmp pulse already high ends with clk, so it is not cut short
        #(PERIOD - 0.5);
        check(at_reset_level(),
              $sformatf("%s: every output at reset level one cycle after rst_n falls (%s)", name, levels()));

        edges_at_reset = gated_edges;
        held = 1'b1;
        repeat (4 * HOLD) begin
            #(PERIOD / 4);
            held &= at_reset_level();
        end
        check(held && gated_edges == edges_at_reset,
              $sformatf("%s: outputs held at reset level while rst_n is low", name));

        @(posedge clk);
        #7;
        rst_n = 1'b1;
    endtask

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    initial begin
        #200000;
        $display("FAIL  watchdog: bench did not finish");
        $finish;
    end

    int wrong;

    initial begin
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #5;
        rst_n = 1'b1;
        #1;
        check(at_reset_level(), $sformatf("outputs at reset level after reset (%s)", levels()));

        // Failing parts, each between passing ones so test_pass changes both ways
        run("good part",                      FOLLOWS,     0, 1'b1,  3.0);
        run("dout stuck at 0",                STUCK_LOW,   0, 1'b0,  9.5);
        run("good part after a failure",      FOLLOWS,     0, 1'b1, 10.5);
        run("dout stuck at 1",                STUCK_HIGH,  0, 1'b0, 19.5);
        run("part right from decision 4",     FOLLOWS,     3, 1'b1,  0.5);
        run("dout inverted",                  INVERTED,    0, 1'b0, 14.0);
        run("good part, start held high",     FOLLOWS,     0, 1'b1,  6.0, VALID_CYCLES + 5);
        run("dout always 1, blind to sign",   BLIND_HIGH,  0, 1'b0, 17.0);
        run("good part, start again in test", FOLLOWS,     0, 1'b1,  2.0, PULSE_CYCLES, 12);
        run("dout holds its first decision",  HOLDS_FIRST, 0, 1'b0,  8.0);
        run("good part",                      FOLLOWS,     0, 1'b1, 12.5);
        run("part right from decision 5",     FOLLOWS,     4, 1'b0,  4.0);

        // Steps that pass the sign phases but fall short of V_T
        run("steps below the threshold",      LOW_GAIN,    0, 1'b0,  7.0);
        run("good part",                      FOLLOWS,     0, 1'b1, 16.5);
        run("positive step below threshold",  LOW_GAIN,    1, 1'b0, 11.5);
        run("good part, start again in phase 4", FOLLOWS,  0, 1'b1,  1.0, PULSE_CYCLES, 30);
        run("negative step below threshold",  LOW_GAIN,    2, 1'b0, 18.5);

        // One wrong decision on each read, decisions 4-7, 12-15, 20-23 and 28-31
        for (int read = 0; read < 16; read++) begin
            wrong = 4 + 8 * (read / 4) + read % 4;
            run("good part", FOLLOWS, 0, 1'b1, 5.0 + read % 8 + 0.5 * (read / 8));
            run($sformatf("decision %0d wrong", wrong), ONE_WRONG, wrong, 1'b0,
                15.0 - read % 8 - 0.5 * (read / 8));
        end

        // Reset after a pass and in each of the four phases
        run("good part before reset", FOLLOWS, 0, 1'b1, 3.0);
        #3;
        rst_n = 1'b0;
        #0.5;
        check(at_reset_level(), $sformatf("reset after a pass: outputs at reset level (%s)", levels()));
        #(2 * PERIOD);
        rst_n = 1'b1;

        reset_in_test("reset in positive step", 5, 4.0, 1'b1, 1'b0);
        run("good part after reset", FOLLOWS, 0, 1'b1, 11.0);
        reset_in_test("reset in negative step", 13, 13.0, 1'b0, 1'b0);
        run("good part after reset", FOLLOWS, 0, 1'b1, 18.0);
        reset_in_test("reset in positive threshold phase", 21, 7.0, 1'b1, 1'b1);
        run("good part after reset", FOLLOWS, 0, 1'b1, 2.5);
        reset_in_test("reset in negative threshold phase", 29, 16.0, 1'b0, 1'b1);
        run("good part after reset", FOLLOWS, 0, 1'b1, 9.0);

        check(unknown_reads == 0,
              $sformatf("outputs known on every falling clk edge out of reset, %0d unknown", unknown_reads));
        check(stray_threshold == 0,
              $sformatf("threshold low on every falling clk edge with test_en low, %0d high", stray_threshold));

        $display("summary failures %0d checks %0d", failures, checks);
        $finish;
    end

endmodule
