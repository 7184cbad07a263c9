// ==========================================================================
// rx_sequencer.sv    self-test sequencer of the gain stage
// ==========================================================================

module rx_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_start,
    input  logic dout,
    output logic test_en,
    output logic step_pol,
    output logic threshold,
    output logic clk_cmp,
    output logic test_pass
);

    logic       start_meta;
    logic       start_sync;
    logic       start_last;
    logic       dout_sample;
    logic [4:0] cycle;
    logic       positive_ok;
    logic       negative_ok;

    // Each phase of 8 test cycles waits 4 for the step or reference to settle
    // and reads on the last 4. A right read is dout == step_pol in every phase.
    wire start_edge    = start_sync & ~start_last;
    wire reading       = cycle[2];
    wire last_cycle    = cycle == 5'd31;
    wire positive_next = positive_ok & ~(reading &  step_pol & ~dout_sample);
    wire negative_next = negative_ok & ~(reading & ~step_pol &  dout_sample);

    // test_start synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {start_meta, start_sync, start_last} <= 3'b000;
        else        {start_meta, start_sync, start_last} <= {test_start, start_meta, start_sync};

    // The comparator decides on the rising edge of clk_cmp, so dout is read
    // on the falling edge of clk, half a period later.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) dout_sample <= 1'b0;
        else        dout_sample <= dout;

    // Step and read sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_en     <= 1'b0;
            step_pol    <= 1'b0;
            threshold   <= 1'b0;
            cycle       <= 5'd0;
            positive_ok <= 1'b0;
            negative_ok <= 1'b0;
            test_pass   <= 1'b0;
        end else if (!test_en) begin
            if (start_edge) begin
                test_en     <= 1'b1;
                step_pol    <= 1'b1;
                threshold   <= 1'b0;
                cycle       <= 5'd0;
                positive_ok <= 1'b1;
                negative_ok <= 1'b1;
                test_pass   <= 1'b0;
            end
        end else begin
            cycle       <= cycle + 5'd1;
            positive_ok <= positive_next;
            negative_ok <= negative_next;

            // Phase changes
            case (cycle)
                5'd7:    step_pol <= 1'b0;
                5'd15:   {step_pol, threshold} <= 2'b11;
                5'd23:   step_pol <= 1'b0;
                default: ;
            endcase

            if (last_cycle) begin
                test_en   <= 1'b0;
                threshold <= 1'b0;
                test_pass <= positive_next & negative_next;
            end
        end

    // Comparator clock gate
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (test_en),
        .GCLK (clk_cmp)
    );

endmodule
