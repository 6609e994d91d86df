// ============================================================================
// shuvik_afc.sv    band-select search of the VCO
// ============================================================================

module shuvik_afc (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic [8:0] ndiv,
    input  logic [1:0] window,
    input  logic       clk_div,
    output logic [2:0] band,
    output logic       busy,
    output logic       done,
    output logic       range_error
);

    // ---- constants --------------------------------------------------------
    localparam logic [7:0]  SETTLE_CYCLES = 8'd10;
    localparam logic [12:0] COUNT_FULL    = 13'h1fff;
    localparam logic [2:0]  FIRST_BAND    = 3'd4;
    localparam logic [2:0]  LAST_BAND     = 3'd7;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] COUNT  = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;
    localparam logic [2:0] DECIDE = 3'd4;

    // ---- reset release ----------------------------------------------------
    logic [1:0] ref_reset_pipe;
    logic [1:0] div_reset_pipe;
    logic       ref_reset_n;
    logic       div_reset_n;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_pipe <= 2'b00;
        else        ref_reset_pipe <= {ref_reset_pipe[0], 1'b1};

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) div_reset_pipe <= 2'b00;
        else        div_reset_pipe <= {div_reset_pipe[0], 1'b1};

    assign ref_reset_n = ref_reset_pipe[1];
    assign div_reset_n = div_reset_pipe[1];

    // ---- clk_div domain ---------------------------------------------------
    logic        gate;
    logic        gate_meta;
    logic        gate_sync;
    logic        gate_last;
    logic        gate_echo;
    logic [12:0] count;

    always_ff @(posedge clk_div or negedge div_reset_n)
        if (!div_reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
            gate_echo <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            gate_echo <= gate_last;
        end

    // Count the edges seen with the gate open, saturating
    always_ff @(posedge clk_div or negedge div_reset_n)
        if (!div_reset_n)
            count <= '0;
        else if (gate_sync && !gate_last)
            count <= 13'd1;
        else if (gate_sync && count != COUNT_FULL)
            count <= count + 13'd1;

    // ---- clk_ref domain ---------------------------------------------------
    // Count is read into measured only after the echo has fallen and crossed
    // back, at least two clk_div cycles after its last change. The paths from
    // gate, gate_echo and count into the other domain are asynchronous.
    logic echo_meta;
    logic echo_sync;

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            echo_meta <= 1'b0;
            echo_sync <= 1'b0;
        end else begin
            echo_meta <= gate_echo;
            echo_sync <= echo_meta;
        end

    // Search state
    logic [2:0]  state;
    logic [1:0]  pass;
    logic [7:0]  timer;
    logic        echo_seen;
    logic [1:0]  window_held;
    logic [12:0] target;
    logic [12:0] measured;
    logic [12:0] previous;

    // ---- comparisons of the latest count ----------------------------------
    // Counts are taken with vtune at 0.2 V, the top of each band. A band clears
    // the target when its count exceeds the target count by more than 1/128 of
    // it. The slowest band that clears then reaches about 0.8% above the target,
    // and below it its overlap with the next band less about as much.
    logic [12:0]        threshold;
    logic signed [15:0] offset;
    logic signed [15:0] slow_step;
    logic               clears;
    logic               below;
    logic               far_below;

    assign threshold = target + {7'd0, target[12:7]};
    assign offset    = $signed({3'b000, measured}) - $signed({3'b000, target});
    assign slow_step = $signed({3'b000, previous}) - $signed({3'b000, measured});
    assign clears    = measured > threshold;
    assign below     = measured < target;

    // Target under band 7's top by more than 1.5 steps from band 6's top
    assign far_below = (offset <<< 1) > (slow_step + (slow_step <<< 1));

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state       <= IDLE;
            pass        <= 2'd0;
            timer       <= 8'd0;
            echo_seen   <= 1'b0;
            window_held <= 2'd0;
            target      <= 13'd0;
            measured    <= 13'd0;
            previous    <= 13'd0;
            gate        <= 1'b0;
            band        <= FIRST_BAND;
            busy        <= 1'b0;
            done        <= 1'b0;
            range_error <= 1'b0;
        end else if (start) begin
            state       <= SETTLE;
            pass        <= 2'd0;
            timer       <= 8'd0;
            window_held <= window;
            target      <= {4'b0000, ndiv} << (window + 3'd1);
            gate        <= 1'b0;
            band        <= FIRST_BAND;
            busy        <= 1'b1;
            done        <= 1'b0;
            range_error <= 1'b0;
        end else begin
            case (state)
                // Wait for the band and for the echo of the last window
                SETTLE: begin
                    if (timer != SETTLE_CYCLES)
                        timer <= timer + 8'd1;
                    else if (!echo_sync) begin
                        state     <= COUNT;
                        timer     <= (8'd32 << window_held) - 8'd1;
                        echo_seen <= 1'b0;
                        gate      <= 1'b1;
                    end
                end

                COUNT: begin
                    if (echo_sync)
                        echo_seen <= 1'b1;
                    if (timer != 8'd0)
                        timer <= timer - 8'd1;
                    else begin
                        state <= DRAIN;
                        gate  <= 1'b0;
                    end
                end

                DRAIN: begin
                    if (echo_sync)
                        echo_seen <= 1'b1;
                    else if (echo_seen) begin
                        state    <= DECIDE;
                        measured <= count;
                    end
                end

                // Binary search for the slowest band that clears the target.
                // Band 0 takes a fourth window, to tell a target above it.
                DECIDE: begin
                    state    <= SETTLE;
                    timer    <= 8'd0;
                    pass     <= pass + 2'd1;
                    previous <= measured;
                    case (pass)
                        2'd0: band <= clears ? 3'd6 : 3'd2;

                        2'd1: band <= clears ? band + 3'd1 : band - 3'd1;

                        2'd2: begin
                            if (clears || band != 3'd1) begin
                                state       <= IDLE;
                                busy        <= 1'b0;
                                done        <= 1'b1;
                                band        <= clears ? band : band - 3'd1;
                                range_error <= clears && band == LAST_BAND && far_below;
                            end else
                                band <= 3'd0;
                        end

                        default: begin
                            state       <= IDLE;
                            busy        <= 1'b0;
                            done        <= 1'b1;
                            range_error <= below;
                        end
                    endcase
                end

                default: ;
            endcase
        end

endmodule
