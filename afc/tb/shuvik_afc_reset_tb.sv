// ============================================================================
// shuvik_afc_reset_tb.sv    unknown outputs during and after reset
// ============================================================================

`timescale 1ps/1fs

module shuvik_afc_reset_tb;

    // ---- device under test ------------------------------------------------
    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       start   = 1'b0;
    logic [8:0] ndiv    = 9'd40;
    logic [1:0] window  = 2'd0;
    logic       clk_div = 1'b0;
    logic [2:0] band;
    logic       busy;
    logic       done;
    logic       range_error;

    shuvik_afc dut (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (start),
        .ndiv        (ndiv),
        .window      (window),
        .clk_div     (clk_div),
        .band        (band),
        .busy        (busy),
        .done        (done),
        .range_error (range_error)
    );

    // ---- clocks -----------------------------------------------------------
    // Band 0 at 4.37 GHz and 110 MHz lower each band, divided by 16. An
    // unknown band leaves the VCO at band 4.
    localparam real REF_HALF_PS = 5000.0;

    function automatic real div_half_ps();
        int index;
        index = (^band === 1'bx) ? 4 : int'(band);
        return 8.0e6 / (4370.0 - 110.0 * index);
    endfunction

    always #(REF_HALF_PS) clk_ref = ~clk_ref;

    always begin
        #(div_half_ps());
        clk_div = ~clk_div;
    end

    // ---- unknown bits on every edge ---------------------------------------
    int unknowns = 0;
    int samples  = 0;

    function automatic int unknown_bits(input logic [5:0] outputs);
        int bits;
        bits = 0;
        for (int k = 0; k < 6; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                bits++;
        return bits;
    endfunction

    always @(clk_ref or clk_div) begin
        samples++;
        unknowns += unknown_bits({band, busy, done, range_error});
    end

    // ---- sequence ---------------------------------------------------------
    initial begin
        rst_n = 1'b0;

        // Reset from time 0, then idle
        #300000;
        @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (50) @(negedge clk_ref);

        // Reset in the middle of a search, released off the clock edges
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (60) @(negedge clk_ref);
        #1234;
        rst_n = 1'b0;
        #151111;
        rst_n = 1'b1;
        repeat (50) @(negedge clk_ref);

        // Full search after the reset
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        repeat (1000)
            if (done !== 1'b1)
                @(negedge clk_ref);
        repeat (50) @(negedge clk_ref);

        $display("sampled %0d edges", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
