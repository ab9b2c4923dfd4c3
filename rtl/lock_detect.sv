// -----------------------------------------------------------------------------
// lock_detect.sv   Lock and sticky loss from divider edge counts
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lock_detect (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,
    input  logic enable,
    output logic lock,
    output logic loss
);

    // =========================================================================
    // Window
    // =========================================================================
    localparam logic [8:0] WINDOW_CYCLES = 9'd256;
    localparam logic [8:0] READ_CYCLE    = 9'd268;
    localparam logic [8:0] LAST_CYCLE    = 9'd271;
    localparam logic [1:0] LOCK_WINDOWS  = 2'd3;

    logic [8:0] timer;
    logic       gate_next, gate;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            timer     <= LAST_CYCLE;
            gate_next <= 1'b0;
        end else if (!enable) begin
            timer     <= LAST_CYCLE;
            gate_next <= 1'b0;
        end else begin
            timer     <= (timer == LAST_CYCLE) ? 9'd0 : timer + 9'd1;
            gate_next <= (timer == LAST_CYCLE) || (timer < WINDOW_CYCLES - 9'd1);
        end
    end

    // Timing exception: the gate is launched on the falling clk_ref edge and
    // first captured on clk_div. In lock the divider edge trails the rising
    // reference edge by about 1.2 ns +-0.83 ns, so the gate moves about 3 ns
    // away from every divider edge and each window spans exactly the divider
    // edges of its 256 reference periods. The path is asynchronous for timing.
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            gate <= 1'b0;
        else
            gate <= gate_next;
    end

    // =========================================================================
    // Edge count in the clk_div domain
    // =========================================================================
    logic       gate_div, gate_div_last;
    logic [9:0] count_div, count_ref;

    sync2 u_sync_gate (
        .clk   (clk_div),
        .rst_n (rst_div_n),
        .d     (gate),
        .q     (gate_div)
    );

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            gate_div_last <= 1'b0;
            count_div     <= '0;
        end else begin
            gate_div_last <= gate_div;
            if (gate_div && !gate_div_last)
                count_div <= 10'd1;
            else if (gate_div && count_div != 10'h3ff)
                count_div <= count_div + 10'd1;
        end
    end

    // The count holds still while the gate is low, and it is read twelve
    // reference cycles after the gate fell. Its synchroniser is clocked only
    // from the gate's fall to the read, whose last two edges are the ones
    // that an ungated synchroniser would give the read.
    logic sync_enable, clk_sync;

    assign sync_enable = (timer >= WINDOW_CYCLES) && (timer < READ_CYCLE);

    clock_gate u_gate_sync (
        .clk       (clk_ref),
        .enable    (sync_enable),
        .gated_clk (clk_sync)
    );

    sync2 #(.WIDTH(10)) u_sync_count (
        .clk   (clk_sync),
        .rst_n (rst_ref_n),
        .d     (count_div),
        .q     (count_ref)
    );

    // =========================================================================
    // Decision
    // =========================================================================
    logic signed [10:0] difference;
    logic        [1:0]  good_windows;
    logic signed [2:0]  slip;
    logic               within_one, plus_one, minus_one;

    assign difference = signed'({1'b0, count_ref}) - 11'sd256;
    assign plus_one   = (difference == 11'sd1);
    assign minus_one  = (difference == -11'sd1);
    assign within_one = plus_one || minus_one || (difference == 11'sd0);

    // slip sums the +-1 windows since lock, and two of one sign end it
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            lock         <= 1'b0;
            loss         <= 1'b0;
            good_windows <= '0;
            slip         <= '0;
        end else if (!enable) begin
            lock         <= 1'b0;
            loss         <= 1'b0;
            good_windows <= '0;
            slip         <= '0;
        end else begin
            loss <= 1'b0;
            if (timer == READ_CYCLE) begin
                if (!lock) begin
                    if (!within_one)
                        good_windows <= '0;
                    else if (good_windows == LOCK_WINDOWS) begin
                        lock <= 1'b1;
                        slip <= '0;
                    end else
                        good_windows <= good_windows + 2'd1;
                end else if (!within_one
                             || (plus_one  && slip == 3'sd1)
                             || (minus_one && slip == -3'sd1)) begin
                    lock         <= 1'b0;
                    loss         <= 1'b1;
                    good_windows <= '0;
                end else if (plus_one)
                    slip <= slip + 3'sd1;
                else if (minus_one)
                    slip <= slip - 3'sd1;
            end
        end
    end

endmodule
