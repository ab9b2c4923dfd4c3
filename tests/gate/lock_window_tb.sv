// -----------------------------------------------------------------------------
// lock_window_tb.sv   Gate-level lock windows with swept divider delay
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_window_tb;

    localparam real    HALF_PERIOD   = 5.0;
    localparam int     WINDOW_CYCLES = 272;
    localparam int     SWEEP_STEPS   = 60;
    localparam real    SWEEP_STEP    = 0.05;
    localparam real    JITTER        = 0.1;
    localparam real    DELAY_MAX     = 3.0;
    localparam int     LOCK_LIMIT    = 5000;
    localparam [3:0]   ADDR_CTRL     = 4'd0;
    localparam [3:0]   ADDR_BAND_OVR = 4'd6;
    localparam [3:0]   ADDR_STATUS   = 4'd8;

    reg        clk_ref   = 1'b0;
    reg        clk_div   = 1'b0;
    reg        rst_n     = 1'b0;
    reg  [3:0] reg_addr  = ADDR_STATUS;
    reg  [7:0] reg_wdata = 8'd0;
    reg        reg_we    = 1'b0;
    wire [7:0] reg_rdata;
    wire [4:0] band, ndiv;
    wire [8:0] qerr;
    wire       vco_en, div_en, cp_en, park, lock;

    pll_ctrl dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .clk_div   (clk_div),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .ndiv      (ndiv),
        .qerr      (qerr),
        .vco_en    (vco_en),
        .div_en    (div_en),
        .cp_en     (cp_en),
        .park      (park),
        .lock      (lock)
    );

    // =========================================================================
    // Delays
    // =========================================================================
    reg [1023:0] sdf_file;
    integer      windows_wanted;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no +sdf=FILE given");
        if (!$value$plusargs("windows=%d", windows_wanted))
            $fatal(1, "no +windows=N given");
        $sdf_annotate(sdf_file, dut);
    end

    // =========================================================================
    // Clocks
    // =========================================================================
    // Each divider edge trails its reference edge by a delay that sweeps
    // 0 to 3 ns and back in 0.05 ns steps, one step a window, with up to
    // 0.1 ns of random jitter on every edge.
    integer cycle = 0;
    integer seed  = 1;
    real    delay, base;
    integer position;

    realtime last_edge  = 0.0;
    realtime lock_delay = 0.0;

    always #(HALF_PERIOD) clk_ref = !clk_ref;
    always @(posedge clk_ref) last_edge = $realtime;

    always @(posedge clk_ref) begin
        cycle    = cycle + 1;
        position = (cycle / WINDOW_CYCLES) % (2 * SWEEP_STEPS);
        base     = SWEEP_STEP * ((position < SWEEP_STEPS) ? position : 2 * SWEEP_STEPS - position);
        delay    = base + JITTER * (($random(seed) % 1001) / 1000.0);
        if (delay < 0.0)
            delay = 0.0;
        if (delay > DELAY_MAX)
            delay = DELAY_MAX;
        clk_div <= #(delay) 1'b1;
        clk_div <= #(delay + HALF_PERIOD) 1'b0;
    end

    // =========================================================================
    // Register bus
    // =========================================================================
    task write_register(input [3:0] address, input [7:0] data);
        begin
            @(negedge clk_ref);
            reg_addr  = address;
            reg_wdata = data;
            reg_we    = 1'b1;
            @(negedge clk_ref);
            reg_we    = 1'b0;
            reg_addr  = ADDR_STATUS;
        end
    endtask

    // =========================================================================
    // Lock and windows
    // =========================================================================
    // The band override skips the search, and the divider already runs at
    // the reference rate, so the sequencer walks to its lock state and the
    // detector counts real windows from there.
    integer waited, windows, losses, unknowns, step;
    reg     counting = 1'b0;

    always @(posedge lock)
        if (!counting)
            lock_delay = $realtime - last_edge;

    always @(negedge lock)
        if (counting) begin
            losses = losses + 1;
            $display("GATE loss in window %0d at %0t", windows, $time);
        end

    initial begin
        windows  = 0;
        losses   = 0;
        unknowns = 0;
        repeat (10) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        write_register(ADDR_BAND_OVR, 8'd16);
        write_register(ADDR_CTRL, 8'b0000_0101);

        waited = 0;
        while (lock !== 1'b1) begin
            @(posedge clk_ref);
            waited = waited + 1;
            if (waited > LOCK_LIMIT)
                $fatal(1, "no lock within %0d reference cycles", LOCK_LIMIT);
        end
        // the output's delay after its clock edge shows that the SDF is in
        $display("GATE lock after %0d reference cycles, %.3f ns after the edge",
                 waited, lock_delay);
        counting = 1'b1;

        while (windows < windows_wanted) begin
            for (step = 0; step < WINDOW_CYCLES; step = step + 1) begin
                @(posedge clk_ref);
                #1;
                if (lock !== 1'b0 && lock !== 1'b1)
                    unknowns = unknowns + 1;
            end
            windows = windows + 1;
        end

        $display("GATE windows = %0d", windows);
        $display("GATE losses = %0d", losses);
        $display("GATE unknown_lock_cycles = %0d", unknowns);
        $display("GATE lost_bit = %b", reg_rdata[1]);
        $finish;
    end

endmodule
