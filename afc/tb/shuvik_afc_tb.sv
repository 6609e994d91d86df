// ============================================================================
// shuvik_afc_tb.sv    self-checking testbench of the band-select search
// ============================================================================

`timescale 1ps/1fs

module shuvik_afc_tb;

    // ---- corners and band tables ------------------------------------------
    localparam int MAX_CORNERS = 16;
    localparam int BANDS       = 8;

    localparam real SPEC_LOW_MHZ  = 3700.0;
    localparam real SPEC_HIGH_MHZ = 4300.0;
    localparam real FINE_STEP_MHZ = 12.5;
    localparam real MARGIN_NONE   = 1.0e9;
    localparam int  PHASES        = 8;

    // Corners from the index of the table folder: name, partner at the other
    // temperature with the same process and supply (or -), and kind. Sign-off
    // corners hold the search to its margin; supply crossings report their own.
    int    corners = 0;
    string corner_names [MAX_CORNERS];
    string partner_names [MAX_CORNERS];
    bit    crossing [MAX_CORNERS];
    int    other_temperature [MAX_CORNERS];
    string table_dir;

    // Band frequencies in MHz at the tuning ends
    real f_vt020 [MAX_CORNERS * BANDS];
    real f_vt100 [MAX_CORNERS * BANDS];

    int table_errors = 0;

    // ---- device under test ------------------------------------------------
    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic [8:0] ndiv    = 9'd400;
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

    // ---- reference and behavioural VCO with divider -------------------------
    // Both generators restart on align. Align is raised on a falling edge of
    // clk_ref, where the reference restarts without a change of period, and
    // clk_div alone is moved. The divider gives no edge for the settling time
    // after a band change. A window opened too early then comes out short.
    // vtune is held at 0.2 V through the search, so each band runs at its top.
    localparam real SETTLE_PS = 100000.0;

    real  settled_ps    = 0.0;
    int   corner        = 0;
    real  ref_half_ps   = 5000.0;
    real  div_offset_ps = 0.0;
    event align;

    function automatic real div_half_ps();
        int index;
        index = (^band === 1'bx) ? 4 : int'(band);
        return 8.0e6 / f_vt020[corner * BANDS + index];
    endfunction

    always @(band)
        settled_ps = $realtime + SETTLE_PS;

    always begin : reference
        clk_ref = 1'b0;
        forever #(ref_half_ps) clk_ref = ~clk_ref;
    end

    always begin : vco
        clk_div = 1'b0;
        #(div_offset_ps);
        forever begin
            #(div_half_ps());
            if ($realtime >= settled_ps)
                clk_div = ~clk_div;
        end
    end

    always @(align) begin
        disable reference;
        disable vco;
    end

    // ---- index reader -----------------------------------------------------
    function automatic bit blank_line(input string line);
        for (int k = 0; k < line.len(); k++)
            if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_index();
        string path;
        string line;
        string name;
        string partner;
        string kind;
        string extra;
        int    fd;
        int    fields;

        path = {table_dir, "/index.txt"};
        fd   = $fopen(path, "r");
        if (fd == 0) begin
            $display("table error: %s cannot be opened", path);
            table_errors++;
            return;
        end

        while ($fgets(line, fd) > 0) begin
            if (blank_line(line) || line[0] == "#")
                continue;
            fields = $sscanf(line, "%s %s %s %s", name, partner, kind, extra);
            if (fields != 3 || corners >= MAX_CORNERS || (kind != "signoff" && kind != "crossing")) begin
                $display("table error: %s, line %0d is garbled", path, corners + 1);
                table_errors++;
                $fclose(fd);
                return;
            end
            corner_names[corners]  = name;
            partner_names[corners] = partner;
            crossing[corners]      = kind == "crossing";
            corners++;
        end
        $fclose(fd);

        if (corners == 0) begin
            $display("table error: %s names no corner", path);
            table_errors++;
        end
        for (int c = 0; c < corners; c++) begin
            other_temperature[c] = -1;
            for (int k = 0; k < corners; k++)
                if (k != c && corner_names[k] == partner_names[c])
                    other_temperature[c] = k;
            if (partner_names[c] != "-" && other_temperature[c] < 0) begin
                $display("table error: %s, partner %s of %s has no table", path,
                         partner_names[c], corner_names[c]);
                table_errors++;
            end
        end
    endtask

    // ---- table reader -----------------------------------------------------
    task automatic read_table(input int c);
        string path;
        string line;
        string extra;
        int    fd;
        int    rows;
        int    fields;
        int    index;
        int    high;
        int    low;
        int    k;

        path = {table_dir, "/", corner_names[c], ".tbl"};
        fd   = $fopen(path, "r");
        if (fd == 0) begin
            $display("table error: %s cannot be opened", path);
            table_errors++;
            return;
        end

        rows = 0;
        while ($fgets(line, fd) > 0) begin
            if (blank_line(line) || line[0] == "#")
                continue;

            fields = $sscanf(line, "%d %d %d %s", index, high, low, extra);
            if (fields != 3 || index != rows || rows >= BANDS || !(high > low && low > 0)) begin
                $display("table error: %s, line of band %0d is garbled", path, rows);
                table_errors++;
                $fclose(fd);
                return;
            end
            f_vt020[c * BANDS + rows] = high / 1000.0;
            f_vt100[c * BANDS + rows] = low / 1000.0;
            rows++;
        end
        $fclose(fd);

        if (rows != BANDS) begin
            $display("table error: %s holds %0d bands, not %0d", path, rows, BANDS);
            table_errors++;
            return;
        end
        for (k = 1; k < BANDS; k++)
            if (f_vt020[c * BANDS + k] >= f_vt020[c * BANDS + k - 1]) begin
                $display("table error: %s, band %0d is not below band %0d", path, k, k - 1);
                table_errors++;
            end
    endtask

    // ---- band rule --------------------------------------------------------
    // The RTL keeps the slowest band whose count exceeds the target count by
    // more than 1/128 of it. A top at least one count step above that clears for
    // certain, and a top at or below it never does.
    function automatic int margin_counts(input int n, input int w);
        return (n << (w + 1)) >> 7;
    endfunction

    // Slowest band whose top lies at or above frequency, or band 0
    function automatic int slowest_band_above(input int c, input real frequency);
        int best;
        best = 0;
        for (int k = 1; k < BANDS; k++)
            if (f_vt020[c * BANDS + k] >= frequency)
                best = k;
        return best;
    endfunction

    // range_error above band 0's top, and under band 7's top by 1.5 steps to band 6's
    function automatic real fast_limit(input int c);
        return f_vt020[c * BANDS];
    endfunction

    function automatic real slow_limit(input int c);
        return f_vt020[c * BANDS + 7] - 1.5 * (f_vt020[c * BANDS + 6] - f_vt020[c * BANDS + 7]);
    endfunction

    // Targets beyond each end band, in steps between the tops of the end bands
    real beyond_fast_steps [3] = '{-0.25, 0.25, 1.0};
    real beyond_slow_steps [3] = '{0.5, -0.5, -1.5};

    // ---- results ----------------------------------------------------------
    // Least reach and drift, each over the sign-off corners [0] and the
    // crossings [1]. A miss on a sign-off table is a failure of the logic, one on
    // a crossing is its own figure.
    int  failures = 0;
    int  cases    = 0;
    int  misses   = 0;
    real margin_all [2] = '{MARGIN_NONE, MARGIN_NONE};
    real margin_corner [MAX_CORNERS];
    real drift_all [2] = '{MARGIN_NONE, MARGIN_NONE};
    real drift_corner [MAX_CORNERS];

    // Least reach of a band beyond the target at both tuning ends on corner c's table
    function automatic real reach(input int c, input int b, input real target);
        real up;
        real down;
        up   = f_vt020[c * BANDS + b] - target;
        down = target - f_vt100[c * BANDS + b];
        return up < down ? up : down;
    endfunction

    // ---- one search -------------------------------------------------------
    int    case_corner;
    int    case_ndiv;
    int    case_window;
    int    case_phase;
    real   case_ref_mhz;
    string case_kind;

    task automatic launch(input string kind, input int c, input int n, input real ref_mhz,
                          input int w, input int phase);
        case_kind    = kind;
        case_corner  = c;
        case_ndiv    = n;
        case_window  = w;
        case_phase   = phase;
        case_ref_mhz = ref_mhz;

        @(negedge clk_ref);
        corner      = c;
        ref_half_ps = 0.5e6 / ref_mhz;
        ndiv        = n[8:0];
        window      = w[1:0];
        start       = 1'b1;

        @(negedge clk_ref);
        start         = 1'b0;
        div_offset_ps = phase * 16.0e6 / (PHASES * f_vt020[c * BANDS + 4]);
        -> align;
    endtask

    task automatic report_wrong(input int chosen, input bit error, input string reason);
        failures++;
        $display("wrong: %s %s target %.3f MHz (ndiv %0d, f_ref %.4f MHz, window %0d, phase %0d), band %0d range_error %0b, %s",
                 case_kind, corner_names[case_corner], case_ndiv * case_ref_mhz, case_ndiv,
                 case_ref_mhz, case_window, case_phase, chosen, error, reason);
    endtask

    // Waits for done, then judges the protocol, the band and range_error
    task automatic finish();
        int    limit;
        int    cycles;
        int    chosen;
        int    base;
        int    first;
        int    last;
        int    margin_count;
        bit    busy_seen;
        bit    error;
        bit    error_needed;
        bit    error_allowed;
        real   target;
        real   step;
        real   margin;
        real   drift;
        int    other;
        int    kind;
        string fault;

        cases++;
        limit     = 5 * ((32 << case_window) + 30) + 40;
        cycles    = 0;
        busy_seen = 1'b0;
        fault     = "";

        while (done !== 1'b1 && cycles < limit && fault == "") begin
            @(posedge clk_ref);
            #1;
            cycles++;
            if (busy === 1'b1)
                busy_seen = 1'b1;
            if (done === 1'b1 && !busy_seen)
                fault = "done without busy";
            else if (done === 1'b1 && busy === 1'b1)
                fault = "busy and done together";
        end
        if (fault == "" && done !== 1'b1)
            fault = $sformatf("no done within %0d cycles", limit);

        chosen = int'(band);
        error  = range_error;

        // Hold after done
        if (fault == "")
            repeat (40) begin
                @(posedge clk_ref);
                #1;
                if (band !== chosen[2:0] || done !== 1'b1 || busy !== 1'b0 || range_error !== error)
                    fault = "band or flags changed after done";
            end

        if (fault != "") begin
            report_wrong(chosen, error, fault);
            return;
        end

        target = case_ndiv * case_ref_mhz;
        step   = case_ref_mhz / (2 << case_window);
        base   = case_corner * BANDS;

        // Range error only beyond an end. Above band 0 one count decides, under
        // band 7 three counts of two bands, so 2 and 4 count steps are left open.
        error_needed  = target > fast_limit(case_corner) + 2.0 * step
                     || target < slow_limit(case_corner) - 4.0 * step;
        error_allowed = target > fast_limit(case_corner) - 2.0 * step
                     || target < slow_limit(case_corner) + 4.0 * step;

        if (error && !error_allowed) begin
            report_wrong(chosen, error, "range_error raised inside the range");
            return;
        end
        if (!error && error_needed) begin
            report_wrong(chosen, error, "range_error missing beyond an end");
            return;
        end
        if (error) begin
            if (chosen != (target > f_vt020[base + 4] ? 0 : 7))
                report_wrong(chosen, error, "range_error without the end band");
            return;
        end

        // The rule's band within one count step
        margin_count = margin_counts(case_ndiv, case_window);
        first        = slowest_band_above(case_corner, target + (margin_count + 1) * step);
        last         = slowest_band_above(case_corner, target + margin_count * step);
        if (chosen < first || chosen > last) begin
            report_wrong(chosen, error, $sformatf("the rule keeps bands %0d to %0d", first, last));
            return;
        end

        // Band held at both tuning ends
        if (target >= SPEC_LOW_MHZ && target <= SPEC_HIGH_MHZ && step <= FINE_STEP_MHZ) begin
            kind   = crossing[case_corner];
            margin = reach(case_corner, chosen, target);
            if (margin < margin_all[kind])
                margin_all[kind] = margin;
            if (margin < margin_corner[case_corner])
                margin_corner[case_corner] = margin;
            if (margin < 0.0 && kind == 0)
                report_wrong(chosen, error, $sformatf("band misses the target by %.3f MHz", -margin));
            else if (margin < 0.0) begin
                misses++;
                $display("miss: %s %s target %.3f MHz (ndiv %0d, f_ref %.4f MHz, window %0d, phase %0d), band %0d by %.3f MHz",
                         case_kind, corner_names[case_corner], target, case_ndiv, case_ref_mhz,
                         case_window, case_phase, chosen, -margin);
            end

            // The same band once the die has moved to the other temperature
            other = other_temperature[case_corner];
            if (other >= 0) begin
                drift = reach(other, chosen, target);
                if (drift < drift_all[kind])
                    drift_all[kind] = drift;
                if (drift < drift_corner[case_corner])
                    drift_corner[case_corner] = drift;
            end
        end
    endtask

    task automatic search(input string kind, input int c, input int n, input real ref_mhz,
                          input int w, input int phase);
        launch(kind, c, n, ref_mhz, w, phase);
        finish();
    endtask

    // Smallest ratio that keeps the reference at or below ref_max_mhz
    task automatic search_at(input string kind, input int c, input real target,
                             input real ref_max_mhz, input int w, input int phase);
        int n;
        n = int'($ceil(target / ref_max_mhz - 1.0e-9));
        search(kind, c, n, target / n, w, phase);
    endtask

    // ---- start during a search --------------------------------------------
    task automatic restart(input int c, input int delay_cycles);
        launch("restart", c, 41, 100.0, 2, 0);
        repeat (delay_cycles) begin
            @(posedge clk_ref);
            #1;
            if (done === 1'b1) begin
                report_wrong(int'(band), range_error, "done before the restart");
                return;
            end
        end
        launch("restart", c, 389, 10.0, 1, 4);
        finish();
    endtask

    // ---- reset in a search ------------------------------------------------
    task automatic reset_midway(input int c, input int delay_cycles);
        launch("reset", c, 43, 100.0, 3, 0);
        repeat (delay_cycles) @(posedge clk_ref);
        #(ref_half_ps / 2.0);
        rst_n = 1'b0;
        #1;
        if (band !== 3'd4 || busy !== 1'b0 || done !== 1'b0 || range_error !== 1'b0) begin
            cases++;
            report_wrong(int'(band), range_error, "outputs not at rest in reset");
        end
        repeat (3) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (6) @(negedge clk_ref);
        search("after reset", c, 397, 10.0, 0, 0);
    endtask

    // ---- figures ----------------------------------------------------------
    bit every_phase;

    function automatic bit has_kind(input bit kind);
        for (int c = 0; c < corners; c++)
            if (crossing[c] == kind)
                return 1'b1;
        return 1'b0;
    endfunction

    // A kind of corner that the index does not hold prints no figure
    function automatic void print_least(input string name, input bit kind, input real value);
        if (has_kind(kind))
            $display("%s = %.3f", name, value);
    endfunction

    // ---- cases ------------------------------------------------------------
    initial begin
        int  c;
        int  i;
        int  w;
        int  phase;
        real target;
        real low;
        real high;

        // Tables from afc/tables unless +tables=DIR is given. +every_phase searches
        // each target of the fine sweep at every phase of clk_div, not at one.
        if (!$value$plusargs("tables=%s", table_dir))
            table_dir = "afc/tables";
        every_phase = $test$plusargs("every_phase");
        read_index();
        for (c = 0; c < corners; c++) begin
            margin_corner[c] = MARGIN_NONE;
            drift_corner[c]  = MARGIN_NONE;
            if (table_errors == 0)
                read_table(c);
        end
        if (table_errors != 0) begin
            $display("logic bench stopped: %0d table errors", table_errors);
            $finish;
        end

        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        for (c = 0; c < corners; c++) begin
            // Targets every 10 MHz, exact at 10 MHz and near 100 MHz
            for (i = 0; i <= 60; i++) begin
                target = SPEC_LOW_MHZ + 10.0 * i;
                search("sweep", c, 370 + i, 10.0, i % 4, 4 * (i % 2));
                search_at("sweep", c, target, 100.0, 2 + i % 2, 4 * ((i / 2) % 2));
            end

            // Targets every 5 MHz at the coarsest step of the margin, 12.5 MHz,
            // with clk_div moved by an eighth of its period from one to the next.
            // Every overlap, 41 MHz or more, holds several of them.
            for (i = 0; i <= 120; i++) begin
                target = SPEC_LOW_MHZ + 5.0 * i;
                if (every_phase)
                    for (phase = 0; phase < PHASES; phase++)
                        search_at("fine", c, target, 100.0, 2, phase);
                else
                    search_at("fine", c, target, 100.0, 2, i % PHASES);
            end

            // Ends of the ratio range in every window
            for (w = 0; w < 4; w++)
                for (phase = 0; phase < 2; phase++) begin
                    search("ratio end", c, 370, 10.0,  w, 4 * phase);
                    search("ratio end", c, 430, 10.0,  w, 4 * phase);
                    search("ratio end", c, 37,  100.0, w, 4 * phase);
                    search("ratio end", c, 43,  100.0, w, 4 * phase);
                end

            // Either side of each range_error limit
            high = f_vt020[c * BANDS] - f_vt020[c * BANDS + 1];
            low  = f_vt020[c * BANDS + 6] - f_vt020[c * BANDS + 7];
            for (i = 0; i < 3; i++)
                for (phase = 0; phase < 2; phase++) begin
                    target = fast_limit(c) + beyond_fast_steps[i] * high;
                    search_at("beyond band 0", c, target, 100.0, 3, 4 * phase);
                    target = slow_limit(c) + beyond_slow_steps[i] * low;
                    search_at("beyond band 7", c, target, 100.0, 3, 4 * phase);
                end

            // Start and reset during a search
            restart(c, 30);
            restart(c, 200);
            restart(c, 380);
            reset_midway(c, 300);
        end

        // A figure that no case reached would read as a pass
        for (c = 0; c < corners; c++)
            if (margin_corner[c] == MARGIN_NONE
                || (other_temperature[c] >= 0 && drift_corner[c] == MARGIN_NONE)) begin
                failures++;
                $display("wrong: no case of %s reached the search or drift margin", corner_names[c]);
            end

        $display("ran %0d cases", cases);
        $display("logic_failures = %0d", failures);
        print_least("search_margin_mhz", 0, margin_all[0]);
        print_least("crossing_margin_mhz", 1, margin_all[1]);
        print_least("drift_margin_mhz", 0, drift_all[0]);
        print_least("crossing_drift_margin_mhz", 1, drift_all[1]);
        if (has_kind(1))
            $display("crossing_misses = %0d", misses);
        for (c = 0; c < corners; c++)
            $display("search_margin_%s_mhz = %.3f", corner_names[c], margin_corner[c]);
        for (c = 0; c < corners; c++)
            if (other_temperature[c] >= 0)
                $display("drift_margin_%s_to_%s_mhz = %.3f", corner_names[c],
                         corner_names[other_temperature[c]], drift_corner[c]);
        $finish;
    end

endmodule
