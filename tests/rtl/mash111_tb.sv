// -----------------------------------------------------------------------------
// mash111_tb.sv   Self-checking testbench of the MASH 1-1-1 modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mash111_tb;

    logic        clk_div = 1'b0;
    logic        rst_n   = 1'b1;
    logic        en      = 1'b0;
    logic        restart_pulse = 1'b0;
    logic [4:0]  nint    = 5'd24;
    logic [23:0] frac    = 24'd0;
    logic [4:0]  ndiv;
    logic [8:0]  qerr;
    logic        clamp;
    logic        qerr_sat;

    mash111 dut (.restart(restart_pulse), .*);

    int passed = 0;
    int failed = 0;

    // =========================================================================
    // Expected start-up sequences
    // =========================================================================
    // First 20 modulator steps after reset, from an independent Python model
    // with exact rational arithmetic (qerr = floor(64 * E + 1/2)), behind the
    // eight steps that fill the pipeline with the reset outputs.
    localparam int LATENCY    = 8;
    localparam int SEQ_LENGTH = LATENCY + 20;

    localparam logic [23:0] FRAC_K0  = 24'd335544;
    localparam logic [23:0] FRAC_K19 = 24'd6710886;

    int ndiv_k0 [SEQ_LENGTH] = '{24, 24, 24, 24, 24, 24, 24, 24,
                                 24, 24, 24, 24, 24, 25, 22, 26, 23, 24,
                                 24, 25, 23, 24, 24, 25, 23, 24, 25, 23};
    int qerr_k0 [SEQ_LENGTH] = '{  0,   0,   0,   0,   0,   0,   0,   0,
                                   0,  -1,  -3,  -4,  -5,  -6,  56, -73,  54, -12,
                                 -13, -14,  49, -17, -18, -19,  44, -22, -23,  40};
    int ndiv_k19[SEQ_LENGTH] = '{24, 24, 24, 24, 24, 24, 24, 24,
                                 24, 25, 25, 23, 25, 24, 25, 24, 25, 24,
                                 25, 23, 25, 25, 24, 25, 23, 25, 25, 24};
    int qerr_k19[SEQ_LENGTH] = '{  0,   0,   0,   0,   0,   0,   0,   0,
                                   0, -26,  13,  51, -38,   0, -26,  13, -13,  26,
                                   0,  38, -51, -13,  26,   0,  38, -51, -13,  26};

    // =========================================================================
    // Helpers
    // =========================================================================
    task automatic report(input string name, input bit ok, input string detail = "");
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    function automatic logic [23:0] channel_frac(input int k);
        longint scaled;
        scaled = (longint'(k) + 1) * (longint'(1) << 25);
        scaled = (scaled + 50) / 100;
        return scaled[23:0];
    endfunction

    function automatic int signed_qerr();
        return int'($signed(qerr));
    endfunction

    function automatic int round_64(input real error);
        return int'($floor(64.0 * error + 0.5));
    endfunction

    task automatic restart(input logic [23:0] value, input logic [4:0] integer_part = 5'd24);
        en      = 1'b0;
        clk_div = 1'b0;
        #5 rst_n = 1'b0;
        frac = value;
        nint = integer_part;
        #5 rst_n = 1'b1;
        #5 en = 1'b1;
    endtask

    // One step, outputs checked quiet on the rising edge
    bit rise_moved;

    task automatic step();
        logic [4:0] ndiv_before;
        logic [8:0] qerr_before;
        ndiv_before = ndiv;
        qerr_before = qerr;
        #2 clk_div = 1'b1;
        #1 if (ndiv !== ndiv_before || qerr !== qerr_before) rise_moved = 1'b1;
        #1 clk_div = 1'b0;
        #1;
    endtask

    // =========================================================================
    // Tests
    // =========================================================================
    task automatic test_reset();
        restart(FRAC_K0);
        report("reset_state", ndiv == 5'd24 && qerr == 9'd0 && !clamp && !qerr_sat,
               $sformatf("ndiv %0d qerr %0d", ndiv, signed_qerr()));

        repeat (7) step();
        rst_n = 1'b0;
        #0.1;
        report("reset_async", ndiv == 5'd24 && qerr == 9'd0,
               $sformatf("ndiv %0d qerr %0d", ndiv, signed_qerr()));
        rst_n = 1'b1;
    endtask

    task automatic test_sequence(input string name, input bit channel_19);
        int    expected_ndiv, expected_qerr, mismatches;
        string first;
        mismatches = 0;
        first = "";
        restart(channel_19 ? FRAC_K19 : FRAC_K0);
        for (int i = 0; i < SEQ_LENGTH; i++) begin
            step();
            expected_ndiv = channel_19 ? ndiv_k19[i] : ndiv_k0[i];
            expected_qerr = channel_19 ? qerr_k19[i] : qerr_k0[i];
            if (int'(ndiv) != expected_ndiv || signed_qerr() != expected_qerr) begin
                if (mismatches == 0)
                    first = $sformatf("step %0d: ndiv %0d qerr %0d, expected %0d %0d",
                                      i, ndiv, signed_qerr(), expected_ndiv, expected_qerr);
                mismatches++;
            end
        end
        report(name, mismatches == 0, first);
    endtask

    // en low holds the state, then the sequence resumes where it stopped
    task automatic test_enable();
        int mismatches;
        mismatches = 0;
        restart(FRAC_K19);
        for (int i = 0; i < LATENCY + 10; i++) step();
        en = 1'b0;
        repeat (5) begin
            step();
            if (int'(ndiv) != ndiv_k19[LATENCY + 9] || signed_qerr() != qerr_k19[LATENCY + 9])
                mismatches++;
        end
        en = 1'b1;
        for (int i = LATENCY + 10; i < SEQ_LENGTH; i++) begin
            step();
            if (int'(ndiv) != ndiv_k19[i] || signed_qerr() != qerr_k19[i]) mismatches++;
        end
        report("enable_hold", mismatches == 0, $sformatf("%0d mismatches", mismatches));
    endtask

    // Range, qerr against an independent running sum, and the long-run mean
    task automatic test_channel(input int k, input int steps);
        real    fraction, error, mean_error;
        longint ratio_sum;
        int     out_of_range, qerr_wrong, qerr_peak, flags;
        string  first;
        fraction     = real'(channel_frac(k)) / 16777216.0;
        error        = 0.0;
        ratio_sum    = 0;
        out_of_range = 0;
        qerr_wrong   = 0;
        qerr_peak    = 0;
        flags        = 0;
        first        = "";
        restart(channel_frac(k));
        for (int i = 0; i < steps; i++) begin
            step();
            if (ndiv < 21 || ndiv > 28) out_of_range++;
            if (clamp || qerr_sat) flags++;
            if (i < LATENCY && ndiv != 5'd24) out_of_range++;
            if (signed_qerr() != round_64(error)) begin
                if (qerr_wrong == 0)
                    first = $sformatf("step %0d: qerr %0d, expected %0d", i, signed_qerr(), round_64(error));
                qerr_wrong++;
            end
            if (signed_qerr() > qerr_peak) qerr_peak = signed_qerr();
            if (-signed_qerr() > qerr_peak) qerr_peak = -signed_qerr();
            if (i >= LATENCY) begin
                error     += real'(int'(ndiv) - int'(nint)) - fraction;
                ratio_sum += longint'(ndiv);
            end
        end
        mean_error = real'(ratio_sum) / (steps - LATENCY) - (24.0 + fraction);
        report($sformatf("range_k%0d", k), out_of_range == 0 && flags == 0,
               $sformatf("%0d ratios outside 21 to 28, %0d flags", out_of_range, flags));
        report($sformatf("qerr_k%0d", k), qerr_wrong == 0 && qerr_peak <= 160,
               $sformatf("%0d wrong, peak %0d. %s", qerr_wrong, qerr_peak, first));
        // The running error stays below 2 VCO periods, so the mean is within 2/steps
        report($sformatf("mean_k%0d", k),
               mean_error * (steps - LATENCY) <= 2.0 && mean_error * (steps - LATENCY) >= -2.0,
               $sformatf("mean error %g", mean_error));
        if (k % 10 == 0 || k == 39)
            $display("channel %2d  frac %8d  mean - N = %9.2e  peak |qerr| = %0d",
                     k, channel_frac(k), mean_error, qerr_peak);
    endtask

    // A channel change while running keeps qerr exact and bounded. Each ratio
    // is counted against the frac that the modulator took LATENCY steps before.
    task automatic test_retune();
        real         error;
        int          wrong, peak;
        logic [23:0] taken [6000];
        error = 0.0;
        wrong = 0;
        peak  = 0;
        restart(channel_frac(0));
        for (int i = 0; i < 6000; i++) begin
            if (i == 2000) frac = channel_frac(39);
            if (i == 4000) frac = channel_frac(17);
            taken[i] = frac;
            step();
            if (signed_qerr() != round_64(error)) wrong++;
            if (signed_qerr() > peak) peak = signed_qerr();
            if (-signed_qerr() > peak) peak = -signed_qerr();
            if (i >= LATENCY)
                error += real'(int'(ndiv) - int'(nint)) - real'(taken[i - LATENCY]) / 16777216.0;
        end
        report("retune_qerr", wrong == 0 && peak <= 160,
               $sformatf("%0d wrong, peak %0d", wrong, peak));
    endtask

    // One byte of frac changed every few steps keeps qerr exact, so each
    // byte of a new frac reaches its accumulator on its own step.
    task automatic test_retune_bytes();
        real         error;
        int          wrong, seed, index;
        logic [23:0] taken [6000];
        error = 0.0;
        wrong = 0;
        seed  = 11;
        restart(channel_frac(19));
        for (int i = 0; i < 6000; i++) begin
            if (i >= 100 && i % (1 + (i / 100) % 4) == 0) begin
                index = (i / 7) % 3;
                frac[8 * index +: 8] = 8'($random(seed));
            end
            taken[i] = frac;
            step();
            if (signed_qerr() != round_64(error)) wrong++;
            if (i >= LATENCY)
                error += real'(int'(ndiv) - int'(nint)) - real'(taken[i - LATENCY]) / 16777216.0;
        end
        report("retune_bytes_qerr", wrong == 0, $sformatf("%0d wrong", wrong));
    endtask

    // nint = 26 forces ratio clamps, and the error then runs into saturation
    task automatic test_clamp();
        real error;
        int  clamps, outside, wrong, saturated;
        error     = 0.0;
        clamps    = 0;
        outside   = 0;
        wrong     = 0;
        saturated = 0;
        restart(channel_frac(39), 5'd26);
        for (int i = 0; i < 2000; i++) begin
            step();
            if (ndiv < 21 || ndiv > 28) outside++;
            if (clamp) clamps++;
            if (round_64(error) < -255) begin
                if (signed_qerr() != -255 || !qerr_sat) wrong++;
                saturated++;
            end else if (signed_qerr() != round_64(error) || qerr_sat) begin
                wrong++;
            end
            if (i < LATENCY && (ndiv != 5'd24 || clamp)) wrong++;
            if (i >= LATENCY)
                error += real'(int'(ndiv) - int'(nint)) - real'(frac) / 16777216.0;
        end
        report("clamp_ratio", outside == 0 && clamps > 0,
               $sformatf("%0d outside, %0d clamps", outside, clamps));
        report("clamp_qerr_saturation", wrong == 0 && saturated > 0,
               $sformatf("%0d wrong, %0d saturated", wrong, saturated));
    endtask

    // A restart pulse, sampled on one step, clears the modulator on the next,
    // and the steps after it repeat the sequence from reset on the new frac.
    // From a wound-up clamp (nint 26) no trace of the old error may remain.
    task automatic test_restart(input string name, input logic [4:0] nint_before,
                                input logic [23:0] frac_before, input int steps_before);
        int    mismatches, saturated;
        string first;
        mismatches = 0;
        saturated  = 0;
        first      = "";
        restart(frac_before, nint_before);
        for (int i = 0; i < steps_before; i++) begin
            step();
            if (qerr_sat) saturated++;
        end
        nint    = 5'd24;
        frac    = FRAC_K19;
        restart_pulse = 1'b1;
        step();
        restart_pulse = 1'b0;
        step();
        if (ndiv != 5'd24 || qerr != 9'd0 || clamp || qerr_sat) begin
            first = $sformatf("after the restart: ndiv %0d qerr %0d clamp %b qerr_sat %b",
                              ndiv, signed_qerr(), clamp, qerr_sat);
            mismatches++;
        end
        for (int i = 0; i < SEQ_LENGTH; i++) begin
            step();
            if (int'(ndiv) != ndiv_k19[i] || signed_qerr() != qerr_k19[i] || clamp || qerr_sat) begin
                if (mismatches == 0)
                    first = $sformatf("step %0d: ndiv %0d qerr %0d, expected %0d %0d",
                                      i, ndiv, signed_qerr(), ndiv_k19[i], qerr_k19[i]);
                mismatches++;
            end
        end
        if (nint_before != 5'd24 && saturated == 0) begin
            first = "the error never saturated before the restart";
            mismatches++;
        end
        report(name, mismatches == 0, first);
    endtask

    // =========================================================================
    // Alignment against a model of the counter and the DAC latch
    // =========================================================================
    // The counter loads ndiv at terminal count, which is the divider edge, and
    // holds divout and win high for one prescaler period (2 VCO periods). The DAC latch follows qerr
    // while win is low. The code latched for the window of edge n must equal
    // round(64 * e(n)), with e(n) the time error of edge n in VCO periods
    // counted from edge LATENCY + 1, the first edge that a modulator ratio can
    // move. The windows before it must carry 0.
    // +misalign expects the error of edge n + 1 and must fail.
    task automatic test_alignment(input int k, input int edges);
        localparam int WINDOW = 2;
        int         remaining, high_left, edge_index, moved, wrong, shift, expected;
        longint     tick;
        longint     edge_tick [];
        int         code [];
        real        fraction, error;
        logic [8:0] latched, qerr_open;
        string      first;
        fraction   = real'(channel_frac(k)) / 16777216.0;
        shift      = $test$plusargs("misalign") ? 1 : 0;
        edge_tick  = new[edges + 2];
        code       = new[edges + 2];
        moved      = 0;
        wrong      = 0;
        remaining  = 5;
        high_left  = 0;
        tick       = 0;
        edge_index = 0;
        first      = "";
        restart(channel_frac(k));
        latched    = qerr;
        qerr_open  = qerr;
        while (edge_index < edges + 2) begin
            #1 tick++;

            if (high_left > 0) begin
                if (qerr !== qerr_open) moved++;
                high_left--;
                if (high_left == 0) clk_div = 1'b0;
            end

            if (!clk_div) latched = qerr;

            remaining--;
            if (remaining == 0) begin
                remaining             = int'(ndiv);
                clk_div               = 1'b1;
                high_left             = WINDOW;
                qerr_open             = qerr;
                edge_tick[edge_index] = tick;
                code[edge_index]      = int'($signed(latched));
                edge_index++;
            end
        end
        #1 clk_div = 1'b0;

        for (int n = 1; n <= edges; n++) begin
            error    = real'(edge_tick[n + shift] - edge_tick[LATENCY + 1])
                     - (n + shift - LATENCY - 1) * (24.0 + fraction);
            expected = (n <= LATENCY) ? 0 : round_64(error);
            if (code[n] != expected) begin
                if (wrong == 0)
                    first = $sformatf("edge %0d: code %0d, expected %0d", n, code[n], expected);
                wrong++;
            end
        end
        report($sformatf("alignment_k%0d", k), wrong == 0 && moved == 0,
               $sformatf("%0d windows wrong, %0d with qerr moving. %s", wrong, moved, first));
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================
    initial begin
        // A garbled expectation proves that a mismatch fails the run
        if ($test$plusargs("garble")) ndiv_k0[LATENCY + 12] = ndiv_k0[LATENCY + 12] + 1;

        test_reset();
        test_sequence("sequence_k0", 1'b0);
        test_sequence("sequence_k19", 1'b1);
        test_enable();
        for (int k = 0; k < 40; k++)
            test_channel(k, (k == 0 || k == 19 || k == 39) ? 65536 : 4096);
        test_retune();
        test_retune_bytes();
        test_clamp();
        test_restart("restart_k0", 5'd24, FRAC_K0, 3001);
        test_restart("restart_clamp", 5'd26, channel_frac(39), 2000);
        test_alignment(0, 4000);
        test_alignment(19, 4000);
        test_alignment(39, 4000);
        report("rising_edge_quiet", !rise_moved);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "mash111 testbench failed");
        $finish(0);
    end

endmodule
