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

    task automatic standby_wake();
        logic [7:0] band_before;
        int         vco_time, div_time, cp_time;
        bit         searched;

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
        check_lock("after wake", ratio_of(24, channel_frac(19)));
    endtask

    // The channel lies outside the bank, so the search must fail cleanly
    task automatic no_band(input int nint);
        bit seen;
        set_ratio(nint, 0);
        write(CTRL, RUN);
        wait_status(S_FAIL, 1'b1, LOCK_LIMIT, seen);
        if (!seen) begin
            fail($sformatf("no search_fail within %0d cycles for ratio %0d", LOCK_LIMIT, nint));
        end else begin
            for (int i = 0; i < SETTLE; i++) begin
                @(posedge clk_ref);
                if (dut.cp_en || !dut.park || lock || !status(S_FAIL))
                    fail($sformatf("failed search with cp_en %b park %b lock %b",
                                   dut.cp_en, dut.park, lock));
            end
        end
        set_channel(19);
        check_lock("valid channel after the failure", ratio_of(24, channel_frac(19)));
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
        else if (case_name == "no_band_high")        no_band(27);
        else if (case_name == "no_band_low")         no_band(22);
        else if (case_name == "band_edge")           band_edge();
        else if (case_name == "band_override")       band_override();
        else if (case_name == "bytes_apart")         bytes_apart();
        else if (case_name == "standby_in_search")   standby_in_search();
        else if (case_name == "writes_in_standby")   writes_in_standby();
        else if (case_name == "writes_before_start") writes_before_start();
        else if (case_name == "dither_windows")      dither_windows();
        else if (case_name == "overlap_floor")       overlap_floor();
        else $fatal(1, "logic_tb: unknown case %s", case_name);

        if (ok)
            $display("CASE %s PASS", case_name);
        else
            $display("CASE %s FAIL %s", case_name, reason);
        $finish;
    end

endmodule
