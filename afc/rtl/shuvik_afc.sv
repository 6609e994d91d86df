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
    logic [12:0] candidate;
    logic [2:0]  candidate_band;

    // Comparisons of the latest count
    logic signed [14:0] offset;
    logic signed [14:0] candidate_offset;
    logic signed [14:0] fast_step;
    logic signed [14:0] slow_step;
    logic [13:0]        distance;
    logic [13:0]        candidate_distance;
    logic               above;
    logic               nearer;
    logic               beyond_fast;
    logic               beyond_slow;

    assign offset             = $signed({2'b00, measured})  - $signed({2'b00, target});
    assign candidate_offset   = $signed({2'b00, candidate}) - $signed({2'b00, target});
    assign fast_step          = $signed({2'b00, measured})  - $signed({2'b00, candidate});
    assign slow_step          = $signed({2'b00, previous})  - $signed({2'b00, measured});
    assign distance           = offset[14] ? 14'(-offset) : offset[13:0];
    assign candidate_distance = candidate_offset[14] ? 14'(-candidate_offset) : candidate_offset[13:0];
    assign above              = measured > target;
    assign nearer             = distance < candidate_distance;

    // Beyond an end band by more than half the step to its neighbour
    assign beyond_fast = !above && (-offset <<< 1) > fast_step;
    assign beyond_slow = above && (offset <<< 1) > slow_step;

    always_ff @(posedge clk_ref or negedge ref_reset_n)
        if (!ref_reset_n) begin
            state          <= IDLE;
            pass           <= 2'd0;
            timer          <= 8'd0;
            echo_seen      <= 1'b0;
            window_held    <= 2'd0;
            target         <= 13'd0;
            measured       <= 13'd0;
            previous       <= 13'd0;
            candidate      <= 13'd0;
            candidate_band <= FIRST_BAND;
            gate           <= 1'b0;
            band           <= FIRST_BAND;
            busy           <= 1'b0;
            done           <= 1'b0;
            range_error    <= 1'b0;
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

                DECIDE: begin
                    state <= SETTLE;
                    timer <= 8'd0;
                    pass  <= pass + 2'd1;
                    case (pass)
                        2'd0: begin
                            previous <= measured;
                            band     <= above ? 3'd6 : 3'd2;
                        end

                        2'd1: begin
                            previous <= measured;
                            band     <= above ? band + 3'd1 : band - 3'd1;
                        end

                        2'd2: begin
                            candidate      <= measured;
                            candidate_band <= band;
                            if (above && band == LAST_BAND) begin
                                state       <= IDLE;
                                busy        <= 1'b0;
                                done        <= 1'b1;
                                range_error <= beyond_slow;
                            end else
                                band <= above ? band + 3'd1 : band - 3'd1;
                        end

                        default: begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                            if (band == 3'd0 && beyond_fast)
                                range_error <= 1'b1;
                            else if (!nearer)
                                band <= candidate_band;
                        end
                    endcase
                end

                default: ;
            endcase
        end

endmodule
