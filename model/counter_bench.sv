// Counter testbench around the tank model
`timescale 1ns / 1fs

module counter_bench;

    localparam real RefHalfNs = 5.0;
    localparam real CountSeconds = 40.0e-9;
    localparam real StartDelayNs = 3.0;
    localparam real SampleDelayNs = 1.0;

    // Edges counted from test_start. The window opens at the third, after the
    // start synchroniser. The done flag takes one div8 flop and two ref_clk
    // flops, so test_done comes one edge later when three div8 periods exceed
    // a ref_clk period.
    localparam integer StartEdges = 3;
    localparam integer WindowEdges = 32;
    localparam integer TimeoutEdges = 48;
    localparam integer DoneEdge = StartEdges + WindowEdges + 3;
    localparam integer TimeoutEdge = StartEdges + WindowEdges + TimeoutEdges;
    localparam integer WatchEdges = 120;
    localparam integer StartLowEdge = 6;

    // Band to be measured and the vtune range
    localparam real BandLowHz = 2.60e9;
    localparam real BandCentreHz = 2.725e9;
    localparam real BandHighHz = 2.85e9;
    localparam real VtuneLowV = 0.1;
    localparam real VtuneHighV = 1.1;

    // Tuning search
    localparam real TuneToleranceHz = 2.0e3;
    localparam integer TuneSteps = 40;
    localparam real SettleStepNs = 50.0;
    localparam real SettleHz = 100.0;
    localparam integer SettleSteps = 400;
    localparam real GuardNs = 5.0e5;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_start = 1'b0;
    logic       en = 1'b0;
    logic       band0 = 1'b0;
    logic       band1 = 1'b0;
    real        vtune = 0.6;
    logic [7:0] limit_lo = 8'd0;
    logic [7:0] limit_hi = 8'hff;

    wire        clk_out;
    wire        div8;
    real        freq_hz;
    real        amp_vpp_v;
    wire [7:0]  count;
    wire        test_done;
    wire        test_pass;

    dubhe_tank_model tank (
        .en       (en),
        .band0    (band0),
        .band1    (band1),
        .vtune    (vtune),
        .clk_out  (clk_out),
        .div8     (div8),
        .freq_hz  (freq_hz),
        .amp_vpp_v(amp_vpp_v)
    );

    freq_counter counter (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .test_start(test_start),
        .div8      (div8),
        .limit_lo  (limit_lo),
        .limit_hi  (limit_hi),
        .count     (count),
        .test_done (test_done),
        .test_pass (test_pass)
    );

    // Reference clock, stretched once by ref_shift_ns to move its phase
    real ref_shift_ns = 0.0;
    always begin
        #(RefHalfNs) ref_clk = 1'b1;
        #(RefHalfNs) ref_clk = 1'b0;
        if (ref_shift_ns > 0.0) begin
            #(ref_shift_ns);
            ref_shift_ns = 0.0;
        end
    end

    integer div_edges = 0;
    always @(posedge div8) div_edges = div_edges + 1;

    // Results
    integer failures = 0;
    integer case_failures = 0;
    string  case_name = "";

    task automatic expect_true(input bit ok, input string what);
        if (!ok) begin
            failures = failures + 1;
            case_failures = case_failures + 1;
            $display("    fail: %s", what);
            $fflush();
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        $display("running %s", name);
        $fflush();
    endtask

    task automatic end_case(input string note);
        $display("%s %s: %s", case_failures == 0 ? "PASS" : "FAIL", case_name, note);
        $fflush();
    endtask

    function automatic bit outputs_zero();
        return count === 8'd0 && test_done === 1'b0 && test_pass === 1'b0;
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Wait for the frequency to stop moving after a vtune or band change
    task automatic settle();
        real last_hz;
        integer quiet;
        integer steps;
        quiet = 0;
        steps = 0;
        while (quiet < 2 && steps < SettleSteps) begin
            last_hz = freq_hz;
            #(SettleStepNs);
            steps = steps + 1;
            if (abs_real(freq_hz - last_hz) < SettleHz) quiet = quiet + 1;
            else quiet = 0;
        end
        expect_true(quiet >= 2, $sformatf("frequency still moving after %0.1f us", steps * SettleStepNs / 1.0e3));
    endtask

    task automatic set_tune(input integer code, input real volts);
        {band1, band0} = code[1:0];
        vtune = volts;
        settle();
    endtask

    // Start the tank and wait for div8 to run
    task automatic start_tank();
        integer first_edge;
        integer waited;
        en = 1'b1;
        first_edge = div_edges;
        waited = 0;
        while (div_edges < first_edge + 16 && waited < 200) begin
            #10.0;
            waited = waited + 1;
        end
        expect_true(div_edges >= first_edge + 16, "div8 did not start within 2 us of en");
        settle();
    endtask

    task automatic shift_ref(input real shift_ns);
        ref_shift_ns = shift_ns;
        repeat (3) @(posedge ref_clk);
    endtask

    // Range of each band code over vtune
    real top_hz [0:3];
    real bottom_hz [0:3];

    task automatic measure_ranges();
        integer code;
        for (code = 0; code < 4; code = code + 1) begin
            set_tune(code, VtuneLowV);
            top_hz[code] = freq_hz;
            set_tune(code, VtuneHighV);
            bottom_hz[code] = freq_hz;
            $display("code %0d: %.4f to %.4f GHz over vtune %.1f to %.1f V",
                     code, bottom_hz[code] / 1.0e9, top_hz[code] / 1.0e9, VtuneHighV, VtuneLowV);
        end
    endtask

    // Choose the code that holds the target furthest from its range ends
    function automatic integer covering_code(input real target_hz);
        integer code;
        real margin;
        real best_margin;
        covering_code = -1;
        best_margin = 0.0;
        for (code = 0; code < 4; code = code + 1) begin
            margin = top_hz[code] - target_hz;
            if (target_hz - bottom_hz[code] < margin) margin = target_hz - bottom_hz[code];
            if (margin >= 0.0 && (covering_code < 0 || margin > best_margin)) begin
                covering_code = code;
                best_margin = margin;
            end
        end
    endfunction

    // Bisect vtune for the target, since the frequency falls as vtune rises
    task automatic find_setting(input real target_hz, output integer code, output real volts,
                                output bit found);
        real low_v;
        real high_v;
        integer step;
        found = 1'b0;
        volts = 0.0;
        code = covering_code(target_hz);
        if (code < 0) return;
        low_v = VtuneLowV;
        high_v = VtuneHighV;
        for (step = 0; step < TuneSteps && !found; step = step + 1) begin
            volts = 0.5 * (low_v + high_v);
            set_tune(code, volts);
            if (abs_real(freq_hz - target_hz) < TuneToleranceHz) found = 1'b1;
            else if (freq_hz > target_hz) low_v = volts;
            else high_v = volts;
        end
    endtask

    // One count, watched at every ref_clk edge
    integer done_edge;
    bit     cleared;
    bit     early_pass;
    bit     unknown_seen;
    real    freq_open_hz;
    real    freq_close_hz;
    integer restart_edge = 0;
    integer stop_edge = 0;

    task automatic run_count(input integer last_edge);
        integer edge_index;
        logic [9:0] outputs;
        done_edge = -1;
        cleared = 1'b0;
        early_pass = 1'b0;
        unknown_seen = 1'b0;
        freq_open_hz = 0.0;
        freq_close_hz = 0.0;

        // Raise test_start away from the ref_clk edge
        @(posedge ref_clk);
        #(StartDelayNs);
        test_start = 1'b1;

        for (edge_index = 1; edge_index <= last_edge && done_edge < 0; edge_index = edge_index + 1) begin
            @(posedge ref_clk);
            #(SampleDelayNs);
            outputs = {count, test_done, test_pass};
            if ($isunknown(outputs)) unknown_seen = 1'b1;
            if (edge_index == StartEdges) begin
                cleared = test_done === 1'b0 && test_pass === 1'b0;
                freq_open_hz = freq_hz;
            end
            if (edge_index == StartEdges + WindowEdges) freq_close_hz = freq_hz;
            if (edge_index >= StartEdges) begin
                if (test_pass !== 1'b0 && test_done !== 1'b1) early_pass = 1'b1;
                if (test_done === 1'b1) done_edge = edge_index;
            end

            // Drive the case's events
            if (edge_index == StartLowEdge) test_start = 1'b0;
            if (edge_index == restart_edge) test_start = 1'b1;
            if (edge_index == stop_edge) en = 1'b0;
        end
    endtask

    // Check a count against the model's frequency over the window
    task automatic check_count(input integer exact_count);
        real expected;
        logic [7:0] result;
        expected = 0.5 * (freq_open_hz + freq_close_hz) * CountSeconds;
        expect_true(!unknown_seen, "X or Z on an output during the count");
        expect_true(cleared, "test_done or test_pass not cleared when the window opened");
        expect_true(!early_pass, "test_pass high while test_done was low");
        expect_true(done_edge == DoneEdge || done_edge == DoneEdge + 1,
                    $sformatf("test_done after %0d ref_clk edges, %0d or %0d expected",
                              done_edge, DoneEdge, DoneEdge + 1));
        result = count;
        if ($isunknown(result)) begin
            expect_true(1'b0, "count unknown");
        end else begin
            expect_true(abs_real(count - expected) <= 1.0,
                        $sformatf("count %0d, %.3f expected from freq_hz", count, expected));
            if (exact_count >= 0)
                expect_true(count == exact_count, $sformatf("count %0d, exactly %0d expected", count, exact_count));
        end
        expect_true(test_pass === (limit_lo <= count && count <= limit_hi),
                    $sformatf("test_pass %b with count %0d and limits %0d to %0d",
                              test_pass, count, limit_lo, limit_hi));
    endtask

    // Check the result that a missing div8 must give
    task automatic check_timeout();
        expect_true(!unknown_seen, "X or Z on an output during the count");
        expect_true(cleared, "test_done or test_pass not cleared when the window opened");
        expect_true(!early_pass, "test_pass high while test_done was low");
        expect_true(done_edge == TimeoutEdge,
                    $sformatf("test_done after %0d ref_clk edges, %0d expected", done_edge, TimeoutEdge));
        expect_true(test_done === 1'b1 && test_pass === 1'b0 && count === 8'd0,
                    $sformatf("done %b, pass %b, count %0d, timeout result 1, 0, 0 expected",
                              test_done, test_pass, count));
    endtask

    // Tuning used by the cases after the band edges
    integer count_target = -1;
    integer count_code = 0;
    real    count_volts = 0.0;

    task automatic use_count_setting();
        set_tune(count_code, count_volts);
    endtask

    // Clamp the limits to the 8-bit range
    task automatic set_limits(input integer low, input integer high);
        limit_lo = low < 0 ? 8'd0 : low > 255 ? 8'hff : low[7:0];
        limit_hi = high < 0 ? 8'd0 : high > 255 ? 8'hff : high[7:0];
    endtask

    task automatic case_band(input string name, input real target_hz, input real shift_ns);
        integer code;
        real volts;
        bit found;
        integer nominal;
        begin_case(name);
        find_setting(target_hz, code, volts, found);
        if (!found) begin
            expect_true(1'b0, $sformatf("no band code reaches %.4f GHz", target_hz / 1.0e9));
            end_case("not counted");
            return;
        end

        nominal = $rtoi(target_hz * CountSeconds + 0.5);
        set_limits(nominal - 2, nominal + 2);
        shift_ref(shift_ns);
        run_count(WatchEdges);
        check_count(-1);
        end_case($sformatf("code %0d, vtune %.5f V, %.4f GHz, count %0d (%.3f from freq_hz)",
                           code, volts, freq_open_hz / 1.0e9, count,
                           0.5 * (freq_open_hz + freq_close_hz) * CountSeconds));
    endtask

    // Tune to a whole count nearest the band centre that some code reaches.
    // A whole f x 40 ns makes the count exact, because a window of exactly
    // N div8 periods holds N rising edges at any phase; a count mid-way
    // between two integers would be either of them.
    task automatic find_count_setting();
        integer centre;
        integer offset;
        integer candidate;
        integer sign;
        bit found;
        centre = $rtoi(BandCentreHz * CountSeconds + 0.5);
        for (offset = 0; offset <= 40 && count_target < 0; offset = offset + 1) begin
            for (sign = 1; sign >= -1 && count_target < 0; sign = sign - 2) begin
                candidate = centre + sign * offset;
                if (covering_code(candidate / CountSeconds) >= 0) begin
                    find_setting(candidate / CountSeconds, count_code, count_volts, found);
                    if (found) count_target = candidate;
                end
            end
        end
        if (count_target < 0) begin
            failures = failures + 1;
            $display("    fail: no band code reaches a whole count near %0d", centre);
        end else begin
            $display("count setting: code %0d, vtune %.5f V, %.4f GHz, count %0d",
                     count_code, count_volts, freq_hz / 1.0e9, count_target);
        end
    endtask

    // Fail a case that needs the count setting when there is none
    task automatic check_setting(output bit missing);
        missing = count_target < 0;
        if (missing) begin
            expect_true(1'b0, "no whole-count setting to run at");
            end_case("not counted");
        end
    endtask

    task automatic case_limits(input string name, input integer low_offset, input integer high_offset,
                               input bit pass_expected, input real shift_ns);
        bit missing;
        begin_case(name);
        check_setting(missing);
        if (missing) return;
        use_count_setting();
        set_limits(count_target + low_offset, count_target + high_offset);
        shift_ref(shift_ns);
        run_count(WatchEdges);
        check_count(count_target);
        expect_true(test_pass === pass_expected,
                    $sformatf("test_pass %b, %b expected", test_pass, pass_expected));
        end_case($sformatf("limits %0d to %0d, count %0d, test_pass %b",
                           limit_lo, limit_hi, count, test_pass));
    endtask

    task automatic case_div8_absent();
        begin_case("c_div8_absent");
        set_limits(0, 255);
        shift_ref(0.7);
        run_count(WatchEdges);
        check_timeout();
        expect_true(div_edges == 0, $sformatf("%0d div8 edges with en low", div_edges));
        end_case($sformatf("test_done after %0d ref_clk edges, test_pass %b, count %0d",
                           done_edge, test_pass, count));
    endtask

    task automatic case_double_start();
        bit missing;
        integer held_count;
        logic held_pass;
        integer held_edges;
        begin_case("e_double_start");
        check_setting(missing);
        if (missing) return;
        use_count_setting();
        set_limits(count_target - 2, count_target + 2);
        shift_ref(4.1);
        restart_edge = StartEdges + WindowEdges / 2;
        run_count(WatchEdges);
        restart_edge = 0;
        check_count(count_target);

        // Watch for a second count, which would clear test_done
        held_count = count;
        held_pass = test_pass;
        held_edges = 0;
        repeat (100) begin
            @(posedge ref_clk);
            #(SampleDelayNs);
            if (test_done === 1'b1 && count === held_count[7:0] && test_pass === held_pass)
                held_edges = held_edges + 1;
        end
        expect_true(held_edges == 100, "result changed after test_done, so a second count ran");
        test_start = 1'b0;
        end_case($sformatf("second test_start at ref_clk edge %0d ignored, count %0d",
                           StartEdges + WindowEdges / 2, count));
    endtask

    task automatic case_reset_in_count();
        bit missing;
        integer count_before;
        integer zero_edges;
        begin_case("f_reset_in_count");
        check_setting(missing);
        if (missing) return;
        use_count_setting();
        set_limits(count_target - 2, count_target + 2);
        shift_ref(6.3);
        count_before = count;
        run_count(StartEdges + 17);
        expect_true(count_before != 0, "count already zero before the reset, so the check below proves little");

        // Assert reset away from both clock edges
        #2.7 rst_n = 1'b0;
        #0.5;
        expect_true(outputs_zero(), $sformatf("count %0d, done %b, pass %b just after rst_n fell",
                                              count, test_done, test_pass));
        zero_edges = 0;
        repeat (5) begin
            @(posedge ref_clk);
            #(SampleDelayNs);
            if (outputs_zero()) zero_edges = zero_edges + 1;
        end
        expect_true(zero_edges == 5, "outputs left their reset values while rst_n was low");
        test_start = 1'b0;
        #3.1 rst_n = 1'b1;
        repeat (6) @(posedge ref_clk);
        expect_true(outputs_zero(), "outputs left their reset values after rst_n rose");

        run_count(WatchEdges);
        check_count(count_target);
        end_case($sformatf("count %0d before, 0 in reset, %0d after", count_before, count));
    endtask

    task automatic case_stop(input string name, input integer edge_index, input real shift_ns);
        bit missing;
        string note;
        begin_case(name);
        check_setting(missing);
        if (missing) return;
        use_count_setting();

        // Open limits, so that any count accepted would pass
        set_limits(0, 255);
        shift_ref(shift_ns);
        stop_edge = edge_index;
        run_count(WatchEdges);
        stop_edge = 0;
        check_timeout();
        note = $sformatf("en low after ref_clk edge %0d, test_done after %0d edges, test_pass %b, count %0d",
                         edge_index, done_edge, test_pass, count);
        start_tank();
        end_case(note);
    endtask

    task automatic case_pass_then_stopped();
        bit missing;
        bit first_passed;
        begin_case("g_pass_then_stopped");
        check_setting(missing);
        if (missing) return;
        use_count_setting();
        set_limits(count_target - 2, count_target + 2);
        shift_ref(2.2);
        run_count(WatchEdges);
        check_count(count_target);
        first_passed = test_pass === 1'b1;
        expect_true(first_passed, "first count did not pass");

        // Stop the tank and count again without a reset
        en = 1'b0;
        shift_ref(5.5);
        run_count(WatchEdges);
        check_timeout();
        end_case($sformatf("first count %s, second test_done after %0d edges, test_pass %b, count %0d",
                           first_passed ? "passed" : "failed", done_edge, test_pass, count));
    endtask

    // Guard against a bench that never finishes
    initial begin
        #(GuardNs);
        failures = failures + 1;
        $display("FAIL guard: the bench did not finish within %.0f us", GuardNs / 1.0e3);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        // Reset with the tank off
        repeat (4) @(posedge ref_clk);
        #2.3 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        case_div8_absent();

        start_tank();
        measure_ranges();

        case_band("a_band_low", BandLowHz, 0.4);
        case_band("a_band_centre", BandCentreHz, 1.3);
        case_band("a_band_high", BandHighHz, 2.9);

        find_count_setting();
        case_limits("b_limits_equal", 0, 0, 1'b1, 0.9);
        case_limits("b_limit_lo_above", 1, 255, 1'b0, 3.6);
        case_limits("b_limit_hi_below", -255, -1, 1'b0, 7.4);

        // Keep d_stop_window_open after d_stop_mid_window. The restart between
        // them raises a late done flag in the div8 domain, and that stale flag
        // is the one the counter must not accept.
        case_stop("d_stop_mid_window", StartEdges + 15, 1.8);
        case_stop("d_stop_window_open", StartEdges, 5.1);
        case_double_start();
        case_reset_in_count();
        case_pass_then_stopped();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
