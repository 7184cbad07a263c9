// ==========================================================================
// rx_sequencer_reset_tb.sv    sequencer outputs under reset from power-up
// ==========================================================================

`timescale 1ns / 1ps

module rx_sequencer_reset_tb;

    localparam real PERIOD  = 20.0;
    localparam int  SAMPLES = 16;

    // test_start and dout are unknown at power-up, as a floating tester pin
    // and an unclocked comparator would leave them
    logic clk        = 1'b0;
    logic rst_n;
    logic test_start = 1'bx;
    logic dout       = 1'bx;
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

    // The #0 puts the fall from x after every flip-flop waits on its edge,
    // so the asynchronous reset acts at time zero
    initial #0 rst_n = 1'b0;

    // ----------------------------------------------------------------------
    // Unknown outputs
    // ----------------------------------------------------------------------

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // Sampled every quarter cycle over four cycles from the first clk edge
    // on, and an output counts once however often it is unknown
    bit [4:0] unknown = 5'b0;
    int       count   = 0;

    initial begin
        @(posedge clk);
        repeat (SAMPLES) begin
            #(PERIOD / 4 - 0.5);
            unknown |= {!known(test_pass), !known(clk_cmp), !known(threshold),
                        !known(step_pol), !known(test_en)};
            #0.5;
        end

        report("test_en",   unknown[0], test_en);
        report("step_pol",  unknown[1], step_pol);
        report("threshold", unknown[2], threshold);
        report("clk_cmp",   unknown[3], clk_cmp);
        report("test_pass", unknown[4], test_pass);
        $display("summary unknowns %0d checks 5", count);
        $finish;
    end

    task automatic report(input string name, input bit was_unknown, input logic level);
        if (was_unknown) begin
            count++;
            $display("FAIL  %s unknown under reset, last level %b", name, level);
        end else begin
            $display("pass  %s known under reset, level %b", name, level);
        end
    endtask

    initial begin
        #10000;
        $display("FAIL  watchdog: reset test did not finish");
        $finish;
    end

endmodule
