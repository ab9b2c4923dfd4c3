// -----------------------------------------------------------------------------
// pll_ctrl.sv   Control logic of the PLL
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_div,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic [4:0] band,
    output logic [4:0] ndiv,
    output logic [8:0] qerr,
    output logic       vco_en,
    output logic       div_en,
    output logic       cp_en,
    output logic       park,
    output logic       lock
);

    logic        rst_ref_n, rst_div_n;

    logic        run, standby_request, override_enable, commit_pulse, applied;
    logic        mash_restart;
    logic        search_needed, search_complete;
    logic [4:0]  band_override;
    logic [7:0]  search_tuning;
    logic [4:0]  nint_div;
    logic [23:0] frac_div;

    logic        search_enable, search_div_en, search_done, search_fail, searching;
    logic        search_enable_last, search_clock_enable, clk_search;
    logic [4:0]  search_band;
    logic [11:0] div_count;

    logic        standby_enable, standby_vco_en, standby_div_en, standby_cp_en;
    logic        asleep, awake;

    logic        lock_enable, lock_detected, loss, failed;
    logic        seq_vco_en, seq_div_en, seq_cp_en, seq_park;
    logic [4:0]  band_next;

    logic [4:0]  ndiv_step, ndiv_wake;

    // =========================================================================
    // Clock crossings
    // =========================================================================
    // commit, clk_ref to clk_div         four-phase request and acknowledge (regs)
    // divider count, clk_div to clk_ref  Gray code, read while stopped (div_count)
    // lock gate, clk_ref to clk_div      two flops, launched on the falling edge (lock_detect)
    // lock count, clk_div to clk_ref     held while the gate is low, two flops (lock_detect)
    // rst_n                              asserted at once, released per domain (reset_sync)

    // =========================================================================
    // Resets
    // =========================================================================
    reset_sync u_reset_ref (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync u_reset_div (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));

    // =========================================================================
    // Registers
    // =========================================================================
    regs u_regs (
        .clk_ref         (clk_ref),
        .rst_ref_n       (rst_ref_n),
        .clk_div         (clk_div),
        .rst_div_n       (rst_div_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .reg_rdata       (reg_rdata),
        .run             (run),
        .standby_request (standby_request),
        .override_enable (override_enable),
        .band_override   (band_override),
        .search_tuning   (search_tuning),
        .commit_pulse    (commit_pulse),
        .applied         (applied),
        .mash_restart    (mash_restart),
        .search_needed   (search_needed),
        .search_complete (search_complete),
        .lock            (lock),
        .loss            (loss),
        .search_fail     (failed),
        .searching       (searching),
        .asleep          (asleep),
        .band            (band),
        .nint_div        (nint_div),
        .frac_div        (frac_div)
    );

    // =========================================================================
    // Sequencer
    // =========================================================================
    seq u_seq (
        .clk_ref         (clk_ref),
        .rst_n           (rst_ref_n),
        .run             (run),
        .standby_request (standby_request),
        .override_enable (override_enable),
        .commit_pulse    (commit_pulse),
        .search_needed   (search_needed),
        .applied         (applied),
        .search_enable   (search_enable),
        .search_div_en   (search_div_en),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .search_complete (search_complete),
        .standby_enable  (standby_enable),
        .standby_vco_en  (standby_vco_en),
        .standby_div_en  (standby_div_en),
        .standby_cp_en   (standby_cp_en),
        .awake           (awake),
        .lock_enable     (lock_enable),
        .failed          (failed),
        .vco_en          (seq_vco_en),
        .div_en          (seq_div_en),
        .cp_en           (seq_cp_en),
        .park            (seq_park)
    );

    // =========================================================================
    // Band search
    // =========================================================================
    // The count's synchroniser runs on the search's own clock, because
    // nothing else reads it. The search starts with at least eight cycles of
    // settling, which refill it before the first count is taken.
    div_count u_div_count (
        .clk_div   (clk_div),
        .rst_div_n (rst_div_n),
        .clk_ref   (clk_search),
        .rst_ref_n (rst_ref_n),
        .count     (div_count)
    );

    // The search is clocked only while it runs, while an output is still
    // high, and on the edge after its enable changes, on which it starts or
    // returns to idle. It holds its state between those edges, band included.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            search_enable_last <= 1'b0;
        else
            search_enable_last <= search_enable;
    end

    assign search_clock_enable = searching || search_div_en || search_done || search_fail
                                 || (search_enable != search_enable_last);

    clock_gate u_gate_search (
        .clk       (clk_ref),
        .enable    (search_clock_enable),
        .gated_clk (clk_search)
    );

    band_search u_band_search (
        .clk_ref   (clk_search),
        .rst_n     (rst_ref_n),
        .enable    (search_enable),
        .tuning    (search_tuning),
        .applied   (applied),
        .div_count (div_count),
        .band      (search_band),
        .div_en    (search_div_en),
        .searching (searching),
        .done      (search_done),
        .fail      (search_fail)
    );

    // =========================================================================
    // Standby
    // =========================================================================
    standby u_standby (
        .clk_ref (clk_ref),
        .rst_n   (rst_ref_n),
        .enable  (standby_enable),
        .request (standby_request),
        .asleep  (asleep),
        .vco_en  (standby_vco_en),
        .div_en  (standby_div_en),
        .cp_en   (standby_cp_en),
        .awake   (awake)
    );

    // =========================================================================
    // Lock detector
    // =========================================================================
    lock_detect u_lock_detect (
        .clk_ref   (clk_ref),
        .rst_ref_n (rst_ref_n),
        .clk_div   (clk_div),
        .rst_div_n (rst_div_n),
        .enable    (lock_enable),
        .lock      (lock_detected),
        .loss      (loss)
    );

    // =========================================================================
    // Modulator
    // =========================================================================
    // clamp and qerr_sat are not used by the control logic.
    /* verilator lint_off PINCONNECTEMPTY */
    mash111 u_mash111 (
        .clk_div  (clk_div),
        .rst_n    (rst_div_n),
        .en       (1'b1),
        .restart  (mash_restart),
        .nint     (nint_div),
        .frac     (frac_div),
        .ndiv     (ndiv_step),
        .qerr     (qerr),
        .clamp    (),
        .qerr_sat ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // =========================================================================
    // Ratio of the first period after standby
    // =========================================================================
    // In standby the modulator keeps e, the time error of the next divider
    // edge, and the divider restarts on a reference edge. The first period
    // takes nint + F + e rounded to whole VCO periods, so that the first edge
    // lands within half a period of where the kept error and the DAC place
    // it, and the kept ratio follows in the second period. The change from
    // the kept ratio is taken on every falling reference edge while div_en is
    // low after a standby, which is at least the 32 cycles of oscillator
    // start after the divider stopped, and is cleared on the falling edge
    // after div_en rises, between the counter's load at the release and its
    // load at the first divider edge. Each bit leaves its own flop through
    // one gate, so the change reaches the counter well before that load.
    logic signed [9:0] wake_error;
    logic signed [6:0] wake_ratio;
    logic [4:0]        wake_change;
    logic              wake_armed;

    assign wake_error = $signed({qerr[8], qerr}) + $signed({4'b0000, frac_div[23:18]})
                      + 10'sd32;
    assign wake_ratio = $signed({2'b00, nint_div}) + 7'(wake_error >>> 6);

    always_comb begin
        ndiv_wake = wake_ratio[4:0];
        if (wake_ratio < 7'sd21)
            ndiv_wake = 5'd21;
        else if (wake_ratio > 7'sd28)
            ndiv_wake = 5'd28;
    end

    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            wake_armed  <= 1'b0;
            wake_change <= '0;
        end else begin
            if (asleep)
                wake_armed <= 1'b1;
            else if (div_en)
                wake_armed <= 1'b0;
            wake_change <= (wake_armed && !div_en) ? ndiv_wake ^ ndiv_step : '0;
        end
    end

    assign ndiv = ndiv_step ^ wake_change;

    // =========================================================================
    // Outputs to the analog blocks
    // =========================================================================
    // Every enable leaves a flop on the rising clk_ref edge, so div_en is
    // released on a reference edge and nothing glitches into the analog.
    // The band holds while a search is needed and none runs. A search passed
    // under the override leaves only its start index in search_band, which
    // must not reach the oscillator once the override is cleared.
    assign band_next = override_enable                              ? band_override
                     : (search_needed && !searching && !search_done) ? band
                     :                                                search_band;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            band   <= 5'd16;
            vco_en <= 1'b0;
            div_en <= 1'b0;
            cp_en  <= 1'b0;
            park   <= 1'b1;
            lock   <= 1'b0;
        end else begin
            band   <= band_next;
            vco_en <= seq_vco_en;
            div_en <= seq_div_en;
            cp_en  <= seq_cp_en;
            park   <= seq_park;
            lock   <= lock_detected;
        end
    end

endmodule
