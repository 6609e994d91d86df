// ============================================================================
// afc_cosim.sv    shuvik_afc on one input and one output vector
// ============================================================================
// d_cosim takes the first node of a vector as its most significant bit. The
// node lists in the deck follow the concatenations below from the left.

`timescale 1ps/1ps

module shuvik_afc_cosim (
    input  logic [14:0] inputs,
    output logic [5:0]  outputs
);

    // ---- input vector -----------------------------------------------------
    logic       clk_ref;
    logic       rst_n;
    logic       start;
    logic [8:0] ndiv;
    logic [1:0] window;
    logic       clk_div;

    assign {clk_ref, rst_n, start, ndiv, window, clk_div} = inputs;

    // ---- search -----------------------------------------------------------
    logic [2:0] band;
    logic       busy;
    logic       done;
    logic       range_error;

    shuvik_afc afc (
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

    // ---- output vector ----------------------------------------------------
    assign outputs = {band, busy, done, range_error};

endmodule
