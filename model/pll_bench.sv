// -----------------------------------------------------------------------------
// pll_bench.sv   Scenario testbench of the loop model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_bench;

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
    // Options
    // =========================================================================
    string  scenario, log_path;
    int     channel, band, cycles, windows;
    real    vctrl0, step_seconds;
    int     standby_cycles, wake_cycles, settle_cycles, lock_limit;
    int     log_file;
    bit     logging;
    longint frac;
    real    written_at;          // s, rising edge that took the last write
    longint anchors_from;        // model's error anchors before the measured span

    function automatic int option_int(string name, int fallback);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
        return value;
    endfunction

    function automatic real option_real(string name, real fallback);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) value = fallback;
        return value;
    endfunction

    // =========================================================================
    // Register bus
    // =========================================================================
    // Driven after the falling edge, so the write lands on the next rising edge
    task automatic write(logic [3:0] address, logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge clk_ref);
        written_at = $realtime * 1.0e-9;
        mark_at("write", written_at, real'(address));
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = 4'd8;
    endtask

    task automatic set_channel(int k);
        frac = longint'($floor(real'(k + 1) / 50.0 * 16777216.0 + 0.5));
        write(4'd1, 8'd24);
        write(4'd2, frac[7:0]);
        write(4'd3, frac[15:8]);
        write(4'd4, frac[23:16]);
        write(4'd5, 8'd1);
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk_ref);
    endtask

    // Up to limit cycles for lock; returns the cycles waited
    task automatic wait_lock(int limit, output int waited);
        waited = 0;
        while (!lock && waited < limit) begin
            @(posedge clk_ref);
            waited++;
        end
    endtask

    // =========================================================================
    // Log
    // =========================================================================
    function automatic void mark_at(string name, real seconds, real value);
        $fdisplay(log_file, "E %s %.15e %.9e", name, seconds, value);
    endfunction

    function automatic void mark_event(string name, real value);
        mark_at(name, $realtime * 1.0e-9, value);
    endfunction

    always @(posedge clk_ref)
        if (logging)
            $fdisplay(log_file, "R %.15e %.10f %.9f %0d", $realtime * 1.0e-9,
                      dut.u_analog.ref_phase, dut.vctrl, lock);

    always @(posedge dut.clk_div)
        if (logging)
            $fdisplay(log_file, "D %.15e %.15e %.9f %0d %0d", $realtime * 1.0e-9,
                      dut.time_error, dut.vctrl, dut.u_analog.dac_code, dut.u_analog.cycle_ratio);

    // Control outputs, with +verbose
    bit verbose;
    initial verbose = $test$plusargs("verbose");

    always @(dut.band or dut.vco_en or dut.div_en or dut.cp_en or dut.park or lock)
        if (verbose)
            $display("%12.4f us  band %2d  vco_en %b  div_en %b  cp_en %b  park %b  lock %b  vctrl %.4f",
                     $realtime * 1.0e-3, dut.band, dut.vco_en, dut.div_en, dut.cp_en, dut.park,
                     lock, dut.vctrl);

    // =========================================================================
    // Scenarios
    // =========================================================================
    initial begin
        int waited;

        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "pll_bench: no +scenario");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "pll_bench: no +log");
        channel        = option_int("channel", 19);
        band           = option_int("band", 15);
        cycles         = option_int("cycles", 200);
        windows        = option_int("windows", 300);
        standby_cycles = option_int("standby_cycles", 100000);
        wake_cycles    = option_int("wake_cycles", 2000);
        settle_cycles  = option_int("settle_cycles", 2000);
        lock_limit     = option_int("lock_limit", 30000);
        vctrl0         = option_real("vctrl0", 0.9);
        step_seconds   = option_real("step", 0.0);
        if (channel < 0 || channel > 39) $fatal(1, "pll_bench: channel %0d outside 0 to 39", channel);

        log_file = $fopen(log_path, "w");
        if (log_file == 0) $fatal(1, "pll_bench: cannot write %s", log_path);
        $fdisplay(log_file, "S scenario %s", scenario);
        $fdisplay(log_file, "S channel %0d", channel);

        // rst_n starts high so that its fall is an edge for every flop
        logging      = 1'b0;
        anchors_from = 0;
        rst_n        = 1'b1;
        reg_addr  = 4'd8;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        #1;
        rst_n = 1'b0;
        $fdisplay(log_file, "S corner %s", dut.u_analog.corner);
        $fdisplay(log_file, "S fref %.9e", dut.u_analog.fref);
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(4);
        set_channel(channel);
        $fdisplay(log_file, "S frac %0d", frac);

        case (scenario)
            "relock": begin
                logging = 1'b1;
                write(4'd0, 8'h01);
                mark_at("run", written_at, 0.0);
                wait_lock(lock_limit, waited);
                mark_event("cold_end", real'(lock));
                wait_cycles(settle_cycles);
                write(4'd0, 8'h03);
                mark_at("standby", written_at, 0.0);
                logging = 1'b0;
                wait_cycles(standby_cycles);
                logging = 1'b1;
                write(4'd0, 8'h01);
                mark_at("wake", written_at, 0.0);
                wait_cycles(wake_cycles);
            end
            "floor": begin
                logging = 1'b1;
                write(4'd0, 8'h01);
                mark_at("run", written_at, 0.0);
                wait_lock(lock_limit, waited);
                mark_event("cold_end", real'(lock));
                wait_cycles(settle_cycles);
                mark_event("floor", 0.0);
                anchors_from = dut.u_analog.anchors;
                wait_cycles(10 * windows + 1);
            end
            "phase_step": begin
                write(4'd6, 8'(band));
                write(4'd0, 8'h05);
                mark_at("run", written_at, 0.0);
                waited = 0;
                while (!dut.cp_en && waited < lock_limit) begin
                    @(posedge clk_ref);
                    waited++;
                end
                if (!dut.cp_en) $fatal(1, "pll_bench: the pump never came on");
                @(negedge clk_ref);
                dut.u_analog.preset_volts   = vctrl0;
                dut.u_analog.preset_request = 1'b1;
                dut.u_analog.align_seconds  = step_seconds;
                dut.u_analog.align_request  = 1'b1;
                logging = 1'b1;
                mark_event("step", step_seconds);
                repeat (cycles) @(posedge dut.clk_div);
            end
            "spur": begin
                write(4'd6, 8'(band));
                write(4'd0, 8'h05);
                mark_at("run", written_at, 0.0);
                waited = 0;
                while (!dut.cp_en && waited < lock_limit) begin
                    @(posedge clk_ref);
                    waited++;
                end
                if (!dut.cp_en) $fatal(1, "pll_bench: the pump never came on");
                @(negedge clk_ref);
                dut.u_analog.preset_volts   = vctrl0;
                dut.u_analog.preset_request = 1'b1;
                dut.u_analog.align_seconds  = step_seconds;
                dut.u_analog.align_request  = 1'b1;
                mark_event("preset", step_seconds);
                wait_cycles(settle_cycles);
                @(negedge clk_ref);
                logging = 1'b1;
                mark_event("record", 0.0);
                anchors_from = dut.u_analog.anchors;
                wait_cycles(cycles);
            end
            default: $fatal(1, "pll_bench: unknown scenario %s", scenario);
        endcase

        // one more cycle, so the last edges are logged before the file closes
        wait_cycles(1);
        mark_event("anchors", real'(dut.u_analog.anchors - anchors_from));
        mark_event("end", 0.0);
        $fclose(log_file);
        $finish;
    end

endmodule
