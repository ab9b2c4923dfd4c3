// -----------------------------------------------------------------------------
// logic_tb.sv   Self-checking cases of pll_ctrl around the loop model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module logic_tb;

    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       lock;
    logic       clk_ref;

    pll_model dut (
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .lock      (lock),
        .clk_ref   (clk_ref)
    );

    // =========================================================================
    // Register map
    // =========================================================================
    localparam logic [3:0] CTRL     = 4'd0;
    localparam logic [3:0] NINT     = 4'd1;
    localparam logic [3:0] FRAC0    = 4'd2;
    localparam logic [3:0] FRAC1    = 4'd3;
    localparam logic [3:0] FRAC2    = 4'd4;
    localparam logic [3:0] COMMIT   = 4'd5;
    localparam logic [3:0] BAND_OVR = 4'd6;
    localparam logic [3:0] STATUS   = 4'd8;

    localparam logic [7:0] RUN      = 8'h01;
    localparam logic [7:0] STANDBY  = 8'h03;
    localparam logic [7:0] OVERRIDE = 8'h05;

    localparam int S_LOCK           = 0;
    localparam int S_LOST           = 1;
    localparam int S_FAIL           = 2;
    localparam int S_BUSY           = 3;
    localparam int S_SEARCHING      = 4;
    localparam int S_ASLEEP         = 5;
    localparam int S_NEEDED         = 6;
    localparam int S_REFUSED        = 7;

    // =========================================================================
    // Limits
    // =========================================================================
    localparam int  LOCK_LIMIT     = 15000;             // reference cycles from a start or commit
    localparam int  SETTLE         = 2000;
    localparam int  MEAN_CYCLES    = 2000;
    localparam int  STANDBY_CYCLES = 100000;            // 1 ms
    localparam int  WAKE_DELAY     = 32;
    localparam int  WINDOW_CYCLES  = 272;
    localparam real FREQ_PPM       = 20.0;
    localparam real VCTRL_REACH    = 0.45;
    localparam real FREF           = 100.0e6;
    localparam int  CASE_LIMIT     = 2000000;           // reference cycles of any one case
    localparam int  COLD_LOCK      = 5000;              // the specification's cold_lock, 50 us
    localparam int  HOLD_CYCLES    = 2000;              // observed after COLD_LOCK
    localparam real TEN_CYCLE_PPM  = 10.0;
    localparam int  CODE_NORMAL    = 160;               // modulator bench's bound on |qerr|

    string case_name;
    string reason;
    real   vmid;
    bit    ok;

    // =========================================================================
    // Bus and status
    // =========================================================================
    // Driven after the falling edge, so the write lands on the next rising
    // edge. The task returns a cycle after it puts the status address back,
    // because the registered read port needs one rising edge to show it.
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
        @(negedge clk_ref);
    endtask

    // reg_addr rests on the status register between writes
    function automatic bit status(input int position);
        return reg_rdata[position];
    endfunction

    function automatic longint channel_frac(input int k);
        return longint'($floor(real'(k + 1) / 50.0 * 16777216.0 + 0.5));
    endfunction

    task automatic set_ratio(input int nint, input longint frac);
        write(NINT, 8'(nint));
        write(FRAC0, frac[7:0]);
        write(FRAC1, frac[15:8]);
        write(FRAC2, frac[23:16]);
        write(COMMIT, 8'd1);
    endtask

    task automatic set_channel(input int k);
        set_ratio(24, channel_frac(k));
    endtask

    function automatic real ratio_of(input int nint, input longint frac);
        return real'(nint) + real'(frac) / 16777216.0;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // =========================================================================
    // Checks
    // =========================================================================
    task automatic fail(input string text);
        if (ok)
            reason = text;
        ok = 1'b0;
    endtask

    task automatic wait_lock(input int limit, output bit locked, output int waited);
        waited = 0;
        while (!lock && waited < limit) begin
            @(posedge clk_ref);
            waited++;
        end
        locked = lock;
    endtask

    task automatic wait_status(input int position, input bit value, input int limit,
                               output bit seen);
        int waited;
        waited = 0;
        seen   = (status(position) == value);
        while (!seen && waited < limit) begin
            @(posedge clk_ref);
            waited++;
            seen = (status(position) == value);
        end
    endtask

    // Mean oscillator frequency against ratio * fref, and vctrl inside its window
    // The model's oscillator phase at the reference edges gives the mean
    // frequency. A sample of fvco would not, because the pump's offset pulse
    // moves vctrl at every reference edge.
    task automatic check_frequency(input string label, input real ratio);
        real start_phase, mean, error_ppm;
        @(negedge clk_ref);
        start_phase = dut.u_analog.ref_phase;
        repeat (MEAN_CYCLES) @(negedge clk_ref);
        mean      = (dut.u_analog.ref_phase - start_phase) * FREF / MEAN_CYCLES;
        error_ppm = (mean / (ratio * FREF) - 1.0) * 1.0e6;
        if (error_ppm > FREQ_PPM || error_ppm < -FREQ_PPM)
            fail($sformatf("%s: frequency %.1f ppm off", label, error_ppm));
        if (dut.vctrl > vmid + VCTRL_REACH || dut.vctrl < vmid - VCTRL_REACH)
            fail($sformatf("%s: vctrl %.3f V outside the lock window", label, dut.vctrl));
    endtask

    // Lock from a start or commit, then the locked frequency
    task automatic check_lock(input string label, input real ratio);
        bit locked;
        int waited;
        wait_lock(LOCK_LIMIT, locked, waited);
        if (!locked) begin
            fail($sformatf("%s: no lock within %0d cycles", label, LOCK_LIMIT));
        end else begin
            cycles(SETTLE);
            if (!lock)
                fail($sformatf("%s: lock dropped while settling", label));
            if (status(S_LOST))
                fail($sformatf("%s: loss of lock flagged", label));
            if (status(S_NEEDED) || status(S_FAIL) || status(S_BUSY))
                fail($sformatf("%s: status %08b after lock", label, reg_rdata));
            check_frequency(label, ratio);
        end
    endtask

    // =========================================================================
    // Recorder of ten-cycle errors, lock and DAC codes
    // =========================================================================
    // One entry a reference cycle, taken on the falling edge: the oscillator's
    // phase at the last rising edge, the lock bit, the largest |qerr| and any
    // modulator clamp or saturation since the entry before, and the searching
    // status.
    bit  recording;
    real phase_log  [$];
    bit  lock_log   [$];
    int  code_log   [$];
    bit  flag_log   [$];
    int  search_starts;
    int  code_peak;
    bit  flag_seen;
    bit  searching_last;

    always @(posedge dut.clk_div) begin
        if (recording) begin
            int code;
            code = int'($signed(dut.qerr));
            if (code < 0)
                code = -code;
            if (code > code_peak)
                code_peak = code;
            if (dut.u_ctrl.u_mash111.clamp || dut.u_ctrl.u_mash111.qerr_sat)
                flag_seen = 1'b1;
        end
    end

    always @(negedge clk_ref) begin
        if (recording) begin
            phase_log.push_back(dut.u_analog.ref_phase);
            lock_log.push_back(lock);
            code_log.push_back(code_peak);
            flag_log.push_back(flag_seen);
            if (dut.u_ctrl.searching && !searching_last)
                search_starts++;
            searching_last = dut.u_ctrl.searching;
            code_peak = 0;
            flag_seen = 1'b0;
        end
    end

    task automatic record(input int count);
        phase_log.delete();
        lock_log.delete();
        code_log.delete();
        flag_log.delete();
        search_starts  = 0;
        code_peak      = 0;
        flag_seen      = 1'b0;
        searching_last = dut.u_ctrl.searching;
        recording      = 1'b1;
        repeat (count) @(negedge clk_ref);
        @(negedge clk_ref);
        recording = 1'b0;
    endtask

    // Ten-cycle windows from the start of the record. The loop is locked from
    // the first window after which every window stays within TEN_CYCLE_PPM,
    // and from there the DAC codes must stay in a normal lock's range. Every
    // tenth window is printed with the lock bit at its end.
    task automatic check_ten_cycle(input string label, input real ratio, input int limit);
        int  windows, settled, peak, flags, locked_off;
        real error_ppm [];

        windows   = (phase_log.size() - 1) / 10;
        error_ppm = new[windows];
        for (int i = 0; i < windows; i++)
            error_ppm[i] = ((phase_log[10 * i + 10] - phase_log[10 * i]) / (10.0 * ratio) - 1.0)
                         * 1.0e6;

        settled = windows;
        for (int i = windows - 1; i >= 0; i--) begin
            if (error_ppm[i] > TEN_CYCLE_PPM || error_ppm[i] < -TEN_CYCLE_PPM)
                break;
            settled = i;
        end

        locked_off = 0;
        for (int i = 0; i < windows; i++) begin
            if (lock_log[10 * i + 10]
                && (error_ppm[i] > TEN_CYCLE_PPM || error_ppm[i] < -TEN_CYCLE_PPM))
                locked_off++;
            if (i % 10 == 0)
                $display("%s  %7.2f us  lock %b  ten-cycle error %8.2f ppm",
                         label, 0.1 * i, lock_log[10 * i + 10], error_ppm[i]);
        end

        peak  = 0;
        flags = 0;
        for (int cycle = 10 * settled; cycle < code_log.size(); cycle++) begin
            if (code_log[cycle] > peak)
                peak = code_log[cycle];
            if (flag_log[cycle])
                flags++;
        end
        for (int cycle = 0; cycle < lock_log.size(); cycle++)
            if (lock_log[cycle] && flag_log[cycle])
                fail($sformatf("%s: lock high with the modulator clamped or saturated", label));

        $display("%s  within %.0f ppm from %.2f us, lock %b at the end, %0d windows off with lock high, peak |qerr| %0d after lock",
                 label, TEN_CYCLE_PPM, 0.1 * settled, lock_log[lock_log.size() - 1], locked_off, peak);

        if (settled >= windows || 10 * settled > limit)
            fail($sformatf("%s: not within %.0f ppm by %.0f us (%s)", label, TEN_CYCLE_PPM,
                           0.01 * limit,
                           settled >= windows ? "never" : $sformatf("%.2f us", 0.1 * settled)));
        else if (!lock_log[lock_log.size() - 1])
            fail($sformatf("%s: lock bit low at the end", label));
        else if (peak > CODE_NORMAL || flags > 0)
            fail($sformatf("%s: DAC code peak %0d and %0d clamped cycles after lock",
                           label, peak, flags));
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    task automatic cold_start(input int k);
        set_channel(k);
        write(CTRL, RUN);
        check_lock($sformatf("channel %0d", k), ratio_of(24, channel_frac(k)));
    endtask

    task automatic channel_change();
        bit seen;
        set_channel(0);
        write(CTRL, RUN);
        check_lock("channel 0", ratio_of(24, channel_frac(0)));
        set_channel(39);
        wait_status(S_SEARCHING, 1'b1, 200, seen);
        if (!seen)
            fail("no search after the 78 MHz change");
        check_lock("channel 39", ratio_of(24, channel_frac(39)));
    endtask

    // Ratio and kept error at the divider's release
    int release_ndiv;
    int release_qerr;

    always @(posedge dut.div_en) begin
        release_ndiv = int'(dut.ndiv);
        release_qerr = int'($signed(dut.qerr));
    end

    task automatic standby_wake();
        logic [7:0] band_before;
        int         vco_time, div_time, cp_time;
        bit         searched;
        real        first_error;

        set_channel(19);
        write(CTRL, RUN);
        check_lock("before standby", ratio_of(24, channel_frac(19)));
        band_before = 8'(dut.band);

        write(CTRL, STANDBY);
        cycles(8);
        if (!status(S_ASLEEP))
            fail("standby status not set");
        for (int i = 0; i < STANDBY_CYCLES; i++) begin
            @(posedge clk_ref);
            if (dut.vco_en || dut.div_en || dut.cp_en || dut.park)
                fail($sformatf("asleep with vco_en %b div_en %b cp_en %b park %b",
                               dut.vco_en, dut.div_en, dut.cp_en, dut.park));
            if (8'(dut.band) != band_before)
                fail("band changed in standby");
        end

        write(CTRL, RUN);
        vco_time = -1;
        div_time = -1;
        cp_time  = -1;
        searched = 1'b0;
        for (int i = 0; i < 200; i++) begin
            @(posedge clk_ref);
            if (dut.vco_en && vco_time < 0) vco_time = i;
            if (dut.div_en && div_time < 0) div_time = i;
            if (dut.cp_en  && cp_time  < 0) cp_time  = i;
            searched |= status(S_SEARCHING);
        end
        if (vco_time < 0 || div_time < 0 || cp_time < 0)
            fail("wake sequence incomplete after 200 cycles");
        else if (div_time - vco_time < WAKE_DELAY || cp_time < div_time)
            fail($sformatf("wake order vco %0d, divider %0d, pump %0d", vco_time, div_time, cp_time));
        if (searched)
            fail("band searched at a wake without a new channel");
        if (8'(dut.band) != band_before)
            fail("band changed at wake");

        // the first divider edge lands within half a VCO period of where the
        // kept error places it
        first_error = real'(release_ndiv) - ratio_of(24, channel_frac(19))
                    - real'(release_qerr) / 64.0;
        if (first_error > 0.5 + 1.0 / 64.0 || first_error < -0.5 - 1.0 / 64.0)
            fail($sformatf("first ratio %0d after wake against kept error %0d/64: edge %.3f periods off",
                           release_ndiv, release_qerr, first_error));
        check_lock("after wake", ratio_of(24, channel_frac(19)));
    endtask

    // The bank is moved off the channel, so the search must fail cleanly
    task automatic no_band(input int missed, input int valid);
        bit seen;
        set_channel(missed);
        write(CTRL, RUN);
        wait_status(S_FAIL, 1'b1, LOCK_LIMIT, seen);
        if (!seen) begin
            fail($sformatf("no search_fail within %0d cycles for channel %0d", LOCK_LIMIT, missed));
        end else begin
            for (int i = 0; i < SETTLE; i++) begin
                @(posedge clk_ref);
                if (dut.cp_en || !dut.park || lock || !status(S_FAIL))
                    fail($sformatf("failed search with cp_en %b park %b lock %b",
                                   dut.cp_en, dut.park, lock));
            end
        end
        set_channel(valid);
        check_lock("valid channel after the failure", ratio_of(24, channel_frac(valid)));
    endtask

    // Two ratios 2 MHz either side of one band's centre, each searched from
    // the other's lock after a different delay
    task automatic band_edge();
        int     nint_a, nint_b, expect_band, phases;
        longint frac_a, frac_b;
        bit     seen, locked;
        int     waited, missed;
        string  misses;

        if (!$value$plusargs("edge_nint_a=%d", nint_a) || !$value$plusargs("edge_frac_a=%d", frac_a)
            || !$value$plusargs("edge_nint_b=%d", nint_b) || !$value$plusargs("edge_frac_b=%d", frac_b)
            || !$value$plusargs("edge_band=%d", expect_band) || !$value$plusargs("phases=%d", phases))
            $fatal(1, "logic_tb: band_edge needs +edge_nint_a +edge_frac_a +edge_nint_b +edge_frac_b +edge_band +phases");

        set_ratio(nint_a, frac_a);
        write(CTRL, RUN);
        wait_lock(LOCK_LIMIT, locked, waited);
        missed = 0;
        misses = "";
        for (int phase = 0; phase < phases; phase++) begin
            cycles(300 + 37 * phase);
            if (phase % 2 == 0)
                set_ratio(nint_b, frac_b);
            else
                set_ratio(nint_a, frac_a);
            wait_status(S_SEARCHING, 1'b1, 200, seen);
            wait_status(S_SEARCHING, 1'b0, LOCK_LIMIT, seen);
            cycles(4);
            if (!seen || status(S_FAIL) || 8'(dut.band) != 8'(expect_band)) begin
                missed++;
                misses = {misses, $sformatf(" %0d:%0d", phase, 8'(dut.band))};
            end
        end
        if (missed > 0)
            fail($sformatf("%0d of %0d phases ended off band %0d (phase:band%s)",
                           missed, phases, expect_band, misses));
        check_lock("last edge channel", (phases % 2 == 1) ? ratio_of(nint_b, frac_b)
                                                         : ratio_of(nint_a, frac_a));
    endtask

    // A fixed band skips the search but must still wait for the commit
    task automatic band_override();
        int band, waited;
        bit moved;
        if (!$value$plusargs("edge_band=%d", band))
            $fatal(1, "logic_tb: band_override needs +edge_band");
        set_channel(19);
        write(BAND_OVR, 8'(band));
        write(CTRL, OVERRIDE);
        waited = 0;
        moved  = 1'b0;
        while (!dut.cp_en && waited < LOCK_LIMIT) begin
            @(posedge clk_ref);
            waited++;
            if (dut.vco_en && 8'(dut.band) != 8'(band))
                moved = 1'b1;
        end
        if (!dut.cp_en)
            fail("pump never enabled");
        if (moved)
            fail("band left the override");
        if (status(S_BUSY))
            fail("pump on before the commit reached the modulator");
        check_lock("channel 19 on the fixed band", ratio_of(24, channel_frac(19)));
    endtask

    // Override cleared in lock on channel 39
    // Channel 39 is first searched for its own band, which the override then
    // holds through a commit. Once the override is cleared, the band must stay
    // the override's until a search starts, the search-needed flag must stay
    // set until that search ends, and the loop must lock again on the band
    // that the search chooses, which must be channel 39's own.
    localparam int CLEAR_SEARCH = 200;                 // cycles from the clear to the search
    localparam int CLEAR_LOCK   = 6000;                // cycles from the clear to lock

    task automatic override_clear();
        int band_39, started, ended, locked, starts;
        bit searching_last;

        set_channel(39);
        write(CTRL, RUN);
        check_lock("channel 39 searched", ratio_of(24, channel_frac(39)));
        band_39 = int'(dut.band);

        write(BAND_OVR, 8'(band_39));
        write(CTRL, OVERRIDE);
        set_channel(39);
        check_lock("channel 39 on the override", ratio_of(24, channel_frac(39)));
        if (int'(dut.band) != band_39)
            fail($sformatf("band %0d on the override of band %0d", dut.band, band_39));

        write(CTRL, RUN);
        started        = -1;
        ended          = -1;
        locked         = -1;
        starts         = 0;
        searching_last = 1'b0;
        for (int i = 0; i < CLEAR_LOCK && locked < 0; i++) begin
            @(negedge clk_ref);
            if (status(S_SEARCHING) && !searching_last) begin
                starts++;
                if (started < 0)
                    started = i;
            end
            if (!status(S_SEARCHING) && searching_last && ended < 0)
                ended = i;
            searching_last = status(S_SEARCHING);

            if (started < 0 && int'(dut.band) != band_39)
                fail($sformatf("band %0d at cycle %0d after the clear, with no search", dut.band, i));
            if (ended >= 0 && int'(dut.band) != band_39)
                fail($sformatf("band %0d after the search, channel 39's own search gave %0d",
                               dut.band, band_39));
            if (ended < 0 && !status(S_NEEDED))
                fail($sformatf("search-needed flag clear at cycle %0d after the clear", i));
            if (started < 0 && i == CLEAR_SEARCH)
                fail($sformatf("no search within %0d cycles of the clear", CLEAR_SEARCH));
            if (lock && ended >= 0)
                locked = i;
        end
        $display("override of band %0d cleared: search from cycle %0d to %0d, lock at %0d, %0d search starts, band %0d",
                 band_39, started, ended, locked, starts, dut.band);

        if (locked < 0)
            fail($sformatf("no lock within %0d cycles of the clear", CLEAR_LOCK));
        else if (starts != 1)
            fail($sformatf("%0d search starts after the clear, expected 1", starts));
        else
            check_lock("channel 39 after the clear", ratio_of(24, channel_frac(39)));
        if (int'(dut.band) != band_39)
            fail($sformatf("band %0d at the end, channel 39's own search gave %0d",
                           dut.band, band_39));
    endtask

    // Bytes of a new channel 30 us apart, applied only by the commit
    task automatic bytes_apart();
        logic [7:0] band_before;
        longint     frac;
        bit         seen;

        set_channel(5);
        write(CTRL, RUN);
        check_lock("channel 5", ratio_of(24, channel_frac(5)));
        band_before = 8'(dut.band);

        frac = channel_frac(25);
        write(NINT, 8'd24);
        write(FRAC0, frac[7:0]);
        for (int step = 0; step < 3; step++) begin
            for (int i = 0; i < 3000; i++) begin
                @(posedge clk_ref);
                if (!lock || status(S_SEARCHING) || 8'(dut.band) != band_before)
                    fail("loop disturbed before the commit");
            end
            case (step)
                0: write(FRAC1, frac[15:8]);
                1: write(FRAC2, frac[23:16]);
                default: write(COMMIT, 8'd1);
            endcase
        end
        wait_status(S_SEARCHING, 1'b1, 200, seen);
        if (!seen)
            fail("no search after the commit");
        check_lock("channel 25", ratio_of(24, frac));
    endtask

    task automatic standby_in_search();
        bit seen, searched;
        set_channel(19);
        write(CTRL, RUN);
        wait_status(S_SEARCHING, 1'b1, LOCK_LIMIT, seen);
        if (!seen)
            fail("no search after the start");
        cycles(600);
        write(CTRL, STANDBY);
        cycles(5000);
        if (!status(S_ASLEEP) || dut.vco_en || dut.div_en || dut.cp_en)
            fail("not asleep after a standby request during the search");
        if (!status(S_NEEDED))
            fail("search-needed flag lost in standby");
        write(CTRL, RUN);
        wait_status(S_SEARCHING, 1'b1, 500, searched);
        if (!searched)
            fail("no new search at wake");
        check_lock("after wake", ratio_of(24, channel_frac(19)));
    endtask

    task automatic writes_in_standby();
        set_channel(0);
        write(CTRL, RUN);
        check_lock("channel 0", ratio_of(24, channel_frac(0)));
        write(CTRL, STANDBY);
        cycles(1000);
        set_channel(10);
        cycles(3000);
        set_channel(30);
        cycles(10);
        if (!status(S_BUSY))
            fail("busy not set for commits in standby");
        cycles(10000);
        write(CTRL, RUN);
        check_lock("channel 30 after wake", ratio_of(24, channel_frac(30)));
    endtask

    task automatic writes_before_start();
        set_channel(10);
        cycles(100);
        set_channel(30);
        cycles(10);
        if (!status(S_BUSY))
            fail("busy not set for commits before the start");
        cycles(1000);
        write(CTRL, RUN);
        check_lock("channel 30", ratio_of(24, channel_frac(30)));
    endtask

    // Locked with the modulator's dither, every window must keep lock
    task automatic dither_windows();
        int windows, drops;
        if (!$value$plusargs("windows=%d", windows))
            windows = 1000;
        set_channel(19);
        write(CTRL, RUN);
        check_lock("channel 19", ratio_of(24, channel_frac(19)));
        drops = 0;
        for (int i = 0; i < windows * WINDOW_CYCLES; i++) begin
            @(posedge clk_ref);
            if (!lock)
                drops++;
        end
        if (status(S_LOST) || drops > 0)
            fail($sformatf("false loss over %0d windows (lost %b, %0d unlocked cycles)",
                           windows, status(S_LOST), drops));
    endtask

    // Channels moved in 0.5 MHz steps across band boundaries on a bank at the
    // overlap floor, every one locked
    task automatic overlap_floor();
        int     nint, count, missed;
        longint frac;
        real    start_hz, ratio;
        string  misses;
        if (!$value$plusargs("floor_start_hz=%g", start_hz) || !$value$plusargs("floor_steps=%d", count))
            $fatal(1, "logic_tb: overlap_floor needs +floor_start_hz +floor_steps");
        missed = 0;
        misses = "";
        write(CTRL, RUN);
        for (int step = 0; step < count; step++) begin
            bit locked;
            int waited;
            ratio = (start_hz + 0.5e6 * step) / FREF;
            nint  = int'($floor(ratio));
            frac  = longint'($floor((ratio - nint) * 16777216.0 + 0.5));
            cycles(17 * step);
            set_ratio(nint, frac);
            cycles(20);
            wait_lock(LOCK_LIMIT, locked, waited);
            cycles(SETTLE);
            if (!locked || !lock || dut.vctrl > vmid + VCTRL_REACH || dut.vctrl < vmid - VCTRL_REACH) begin
                missed++;
                misses = {misses, $sformatf(" %.1f", start_hz * 1.0e-6 + 0.5 * step)};
            end
        end
        if (missed > 0)
            fail($sformatf("%0d of %0d channels not locked (MHz:%s)", missed, count, misses));
    endtask

    // A ratio that the modulator cannot send unclamped is refused, before the
    // start, in lock and during a search, and channel 19 then locks as from
    // a cold start.
    task automatic refused_commit(input int nint, input longint frac);
        string  label;
        longint frac_19;
        label   = $sformatf("nint %0d frac %0d", nint, frac);
        frac_19 = channel_frac(19);

        set_ratio(nint, frac);
        cycles(4);
        if (!status(S_REFUSED) || status(S_BUSY))
            fail($sformatf("%s before the start: status %08b", label, reg_rdata));
        write(CTRL, RUN);
        check_lock("reset channel kept", ratio_of(24, 0));

        write(COMMIT, 8'd1);
        for (int i = 0; i < SETTLE; i++) begin
            @(posedge clk_ref);
            if (!lock || status(S_SEARCHING) || status(S_NEEDED) || status(S_BUSY))
                fail($sformatf("%s in lock: status %08b", label, reg_rdata));
        end
        if (!status(S_REFUSED))
            fail($sformatf("%s in lock: refusal bit clear", label));
        check_frequency("reset channel after a refused commit", ratio_of(24, 0));

        write(NINT, 8'd24);
        write(FRAC0, frac_19[7:0]);
        write(FRAC1, frac_19[15:8]);
        write(FRAC2, frac_19[23:16]);
        fork
            record(COLD_LOCK + HOLD_CYCLES);
            begin
                bit seen;
                write(COMMIT, 8'd1);
                cycles(4);
                if (status(S_REFUSED))
                    fail("refusal bit still set after channel 19's commit");
                wait_status(S_SEARCHING, 1'b1, 200, seen);
                if (!seen)
                    fail("no search after channel 19's commit");
                cycles(600);
                write(NINT, 8'(nint));
                write(COMMIT, 8'd1);
                cycles(4);
                if (!status(S_REFUSED))
                    fail($sformatf("%s during the search: refusal bit clear", label));
            end
        join
        if (search_starts != 1)
            fail($sformatf("%0d search starts after channel 19's commit, expected 1", search_starts));
        check_ten_cycle(label, ratio_of(24, channel_frac(19)), COLD_LOCK);
        if (!status(S_REFUSED) || status(S_NEEDED) || status(S_FAIL) || status(S_LOST))
            fail($sformatf("%s: status %08b at the end", label, reg_rdata));
    endtask

    // Channel 39 committed in the last cycles of channel 0's final comparison.
    // Each offset is first timed by a search of channel 0 alone from lock,
    // then repeated from the same state with channel 39 committed that many
    // cycles before the search would end. The band search's state at the
    // commit must be the timing run's state at that cycle, give or take one,
    // because the commit's handshake into clk_div can move the search by a
    // cycle between the two runs.
    localparam int FINAL_OFFSETS = 13;
    localparam int FINAL_OFFSET [FINAL_OFFSETS] = '{-2, -1, 0, 1, 2, 3, 5, 8, 11, 15, 60, 400, 1000};

    localparam logic [2:0] SEARCH_COUNT = 3'd3;        // band_search's COUNT state

    int         cycle_count;
    int         commit_cycle;
    int         done_cycle;
    logic [2:0] state_log        [$];
    logic [1:0] phase_log_search [$];
    logic [4:0] index_log        [$];

    always @(posedge clk_ref) begin
        cycle_count++;
        if (dut.u_ctrl.commit_pulse)
            commit_cycle = cycle_count;
        if (dut.u_ctrl.search_done && done_cycle < 0)
            done_cycle = cycle_count;
    end

    // cycles from the last commit to the end of the search, with the band
    // search's state in each and the start of its last count
    task automatic time_search(output int done_after, output int count_after);
        int waited;
        state_log.delete();
        phase_log_search.delete();
        index_log.delete();
        done_cycle  = -1;
        count_after = -1;
        waited      = 0;
        while ((done_cycle < 0 || cycle_count < done_cycle + 4) && waited < LOCK_LIMIT) begin
            @(posedge clk_ref);
            #1;
            state_log.push_back(dut.u_ctrl.u_band_search.state);
            phase_log_search.push_back(dut.u_ctrl.u_band_search.phase);
            index_log.push_back(dut.u_ctrl.u_band_search.index);
            if (state_log.size() > 1 && state_log[state_log.size() - 1] == SEARCH_COUNT
                && state_log[state_log.size() - 2] != SEARCH_COUNT)
                count_after = cycle_count - commit_cycle;
            waited++;
        end
        done_after = (done_cycle < 0) ? -1 : done_cycle - commit_cycle;
    endtask

    task automatic commit_in_final_compare();
        int     band_39, done_after, count_after, target, misses;
        string  misses_text;
        bit     locked;
        int     waited;
        longint frac_39;
        frac_39 = channel_frac(39);

        set_channel(39);
        write(CTRL, RUN);
        check_lock("channel 39 alone", ratio_of(24, channel_frac(39)));
        band_39 = int'(dut.band);
        set_channel(0);
        wait_status(S_SEARCHING, 1'b1, 200, locked);
        check_lock("channel 0", ratio_of(24, channel_frac(0)));

        misses      = 0;
        misses_text = "";
        foreach (FINAL_OFFSET[n]) begin
            int         offset, at;
            logic [2:0] state_seen;
            logic [1:0] phase_seen;
            logic [4:0] index_seen;
            bit         ok_before, matched;
            string      reason_before;
            offset = FINAL_OFFSET[n];

            // timing run
            write(COMMIT, 8'd1);
            time_search(done_after, count_after);
            if (done_after < 0)
                $fatal(1, "logic_tb: channel 0's timing search did not end");
            wait_lock(LOCK_LIMIT, locked, waited);
            cycles(SETTLE);

            // the same search with channel 39 committed offset cycles before its end
            write(COMMIT, 8'd1);
            write(FRAC0, frac_39[7:0]);
            write(FRAC1, frac_39[15:8]);
            write(FRAC2, frac_39[23:16]);

            // A bus write held from this falling edge shows commit_pulse to
            // the counter two rising edges later.
            target = commit_cycle + done_after - offset;
            if (cycle_count > target - 2)
                $fatal(1, "logic_tb: offset %0d lies before the frac writes end", offset);
            while (cycle_count < target - 2)
                @(negedge clk_ref);
            reg_addr  = COMMIT;
            reg_wdata = 8'd1;
            reg_we    = 1'b1;
            @(posedge clk_ref);
            #1;
            state_seen = dut.u_ctrl.u_band_search.state;
            phase_seen = dut.u_ctrl.u_band_search.phase;
            index_seen = dut.u_ctrl.u_band_search.index;
            @(negedge clk_ref);
            reg_we   = 1'b0;
            reg_addr = STATUS;
            @(negedge clk_ref);
            at = done_after - offset - 1;

            ok_before     = ok;
            reason_before = reason;
            ok            = 1'b1;
            if (commit_cycle != target)
                fail($sformatf("commit seen at cycle %0d, %0d after the target", commit_cycle,
                               commit_cycle - target));
            matched = 1'b0;
            for (int k = at - 1; k <= at + 1; k++)
                if (k >= 0 && k < state_log.size() && state_seen == state_log[k]
                    && phase_seen == phase_log_search[k] && index_seen == index_log[k])
                    matched = 1'b1;
            if (!matched)
                fail($sformatf("search state %0d phase %0d index %0d at the commit, not the timing run's within a cycle",
                               state_seen, phase_seen, index_seen));
            check_lock($sformatf("channel 39 committed %0d cycles before the end", offset),
                       ratio_of(24, channel_frac(39)));
            if (int'(dut.band) != band_39)
                fail($sformatf("band %0d, channel 39's own search gave %0d", dut.band, band_39));
            $display("offset %5d: last count from %0d, end at %0d cycles after channel 0's commit, search state %0d phase %0d index %0d at channel 39's commit, band %0d: %s",
                     offset, count_after, done_after, state_seen, phase_seen, index_seen,
                     dut.band, ok ? "locked on channel 39's band" : reason);
            if (!ok) begin
                misses++;
                misses_text = {misses_text, $sformatf(" %0d", offset)};
            end
            ok     = ok_before;
            reason = reason_before;

            set_channel(0);
            wait_status(S_SEARCHING, 1'b1, 200, locked);
            check_lock("channel 0 again", ratio_of(24, channel_frac(0)));
        end
        if (misses > 0)
            fail($sformatf("%0d of %0d offsets missed channel 39's band or lock (offsets:%s)",
                           misses, FINAL_OFFSETS, misses_text));
    endtask

    // =========================================================================
    // Run one case
    // =========================================================================
    initial begin
        @(posedge rst_n);
        repeat (CASE_LIMIT) @(posedge clk_ref);
        $fatal(1, "logic_tb: %s ran past %0d reference cycles", case_name, CASE_LIMIT);
    end

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case");
        if (!$value$plusargs("vmid=%g", vmid))
            $fatal(1, "logic_tb: no +vmid");
        ok     = 1'b1;
        reason = "";

        // rst_n starts high so that its fall is an edge for every flop
        rst_n     = 1'b1;
        reg_addr  = STATUS;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        #1;
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);

        if      (case_name == "cold_ch0")            cold_start(0);
        else if (case_name == "cold_ch19")           cold_start(19);
        else if (case_name == "cold_ch39")           cold_start(39);
        else if (case_name == "channel_change")      channel_change();
        else if (case_name == "standby_wake")        standby_wake();
        else if (case_name == "no_band_high")        no_band(39, 0);
        else if (case_name == "no_band_low")         no_band(0, 39);
        else if (case_name == "band_edge")           band_edge();
        else if (case_name == "band_override")       band_override();
        else if (case_name == "override_clear")      override_clear();
        else if (case_name == "bytes_apart")         bytes_apart();
        else if (case_name == "standby_in_search")   standby_in_search();
        else if (case_name == "writes_in_standby")   writes_in_standby();
        else if (case_name == "writes_before_start") writes_before_start();
        else if (case_name == "dither_windows")      dither_windows();
        else if (case_name == "overlap_floor")       overlap_floor();
        else if (case_name == "refused_nint25")      refused_commit(25, 0);
        else if (case_name == "refused_nint23")      refused_commit(23, channel_frac(19));
        else if (case_name == "refused_nint20")      refused_commit(20, channel_frac(19));
        else if (case_name == "refused_nint31")      refused_commit(31, channel_frac(19));
        else if (case_name == "commit_in_final_compare") commit_in_final_compare();
        else $fatal(1, "logic_tb: unknown case %s", case_name);

        if (ok)
            $display("CASE %s PASS", case_name);
        else
            $display("CASE %s FAIL %s", case_name, reason);
        $finish;
    end

endmodule
