// -----------------------------------------------------------------------------
// lock_activity_tb.sv   Switching activity of the routed logic in lock
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_activity_tb;

    localparam real    HALF_PERIOD   = 5.0;
    localparam real    DIV_DELAY     = 1.0;
    localparam real    JITTER        = 0.1;
    localparam int     LOCK_LIMIT    = 5000;
    localparam int     SETTLE_CYCLES = 64;
    localparam [3:0]   ADDR_CTRL     = 4'd0;
    localparam [3:0]   ADDR_NINT     = 4'd1;
    localparam [3:0]   ADDR_FRAC0    = 4'd2;
    localparam [3:0]   ADDR_FRAC1    = 4'd3;
    localparam [3:0]   ADDR_FRAC2    = 4'd4;
    localparam [3:0]   ADDR_COMMIT   = 4'd5;
    localparam [3:0]   ADDR_BAND_OVR = 4'd6;
    localparam [3:0]   ADDR_STATUS   = 4'd8;

    // channel 19: 2440 MHz, 24 + 20/50
    localparam [4:0]   NINT          = 5'd24;
    localparam [23:0]  FRAC          = 24'h666666;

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
    // Options
    // =========================================================================
    reg [1023:0] sdf_file, vcd_file;
    integer      cycles_wanted;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no +sdf=FILE given");
        if (!$value$plusargs("vcd=%s", vcd_file))
            $fatal(1, "no +vcd=FILE given");
        if (!$value$plusargs("cycles=%d", cycles_wanted))
            $fatal(1, "no +cycles=N given");
        $sdf_annotate(sdf_file, dut);
    end

    // =========================================================================
    // Clocks
    // =========================================================================
    // The divider runs at the reference rate, its edges 1 ns late with up to
    // 0.1 ns of random jitter, as in lock.
    integer seed = 1;
    real    delay;

    always #(HALF_PERIOD) clk_ref = !clk_ref;

    always @(posedge clk_ref) begin
        delay = DIV_DELAY + JITTER * (($random(seed) % 1001) / 1000.0);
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
    // Lock, then the recorded cycles
    // =========================================================================
    // The band override stands in for a finished search, so the search
    // logic is idle as it is in lock.
    integer waited, cycles, losses, unknowns;

    initial begin
        losses   = 0;
        unknowns = 0;
        repeat (10) @(posedge clk_ref);
        @(negedge clk_ref) rst_n = 1'b1;
        repeat (10) @(posedge clk_ref);
        write_register(ADDR_NINT, {3'd0, NINT});
        write_register(ADDR_FRAC0, FRAC[7:0]);
        write_register(ADDR_FRAC1, FRAC[15:8]);
        write_register(ADDR_FRAC2, FRAC[23:16]);
        write_register(ADDR_COMMIT, 8'd1);
        write_register(ADDR_BAND_OVR, 8'd16);
        write_register(ADDR_CTRL, 8'b0000_0101);

        waited = 0;
        while (lock !== 1'b1) begin
            @(posedge clk_ref);
            waited = waited + 1;
            if (waited > LOCK_LIMIT)
                $fatal(1, "no lock within %0d reference cycles", LOCK_LIMIT);
        end
        repeat (SETTLE_CYCLES) @(posedge clk_ref);
        $display("ACTIVITY lock after %0d reference cycles", waited);

        $dumpfile(vcd_file);
        $dumpvars(2, dut);
        for (cycles = 0; cycles < cycles_wanted; cycles = cycles + 1) begin
            @(posedge clk_ref);
            #1;
            if (lock !== 1'b1)
                losses = losses + 1;
            if (^qerr === 1'bx || ^ndiv === 1'bx)
                unknowns = unknowns + 1;
        end
        $dumpflush;

        $display("ACTIVITY cycles = %0d", cycles);
        $display("ACTIVITY unlocked_cycles = %0d", losses);
        $display("ACTIVITY unknown_cycles = %0d", unknowns);
        $finish;
    end

endmodule
