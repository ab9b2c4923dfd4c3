// -----------------------------------------------------------------------------
// regs.sv   Register file, channel commit and status
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module regs (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic        clk_div,
    input  logic        rst_div_n,

    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,

    output logic        run,
    output logic        standby_request,
    output logic        override_enable,
    output logic [4:0]  band_override,
    output logic [7:0]  search_tuning,
    output logic        commit_pulse,
    output logic        applied,
    output logic        mash_restart,
    output logic        search_needed,
    input  logic        search_complete,

    input  logic        lock,
    input  logic        loss,
    input  logic        search_fail,
    input  logic        searching,
    input  logic        asleep,
    input  logic [4:0]  band,

    output logic [4:0]  nint_div,
    output logic [23:0] frac_div
);

    // =========================================================================
    // Map
    // =========================================================================
    localparam logic [3:0] ADDR_CTRL     = 4'd0;
    localparam logic [3:0] ADDR_NINT     = 4'd1;
    localparam logic [3:0] ADDR_FRAC0    = 4'd2;
    localparam logic [3:0] ADDR_FRAC1    = 4'd3;
    localparam logic [3:0] ADDR_FRAC2    = 4'd4;
    localparam logic [3:0] ADDR_COMMIT   = 4'd5;
    localparam logic [3:0] ADDR_BAND_OVR = 4'd6;
    localparam logic [3:0] ADDR_SEARCH   = 4'd7;
    localparam logic [3:0] ADDR_STATUS   = 4'd8;
    localparam logic [3:0] ADDR_BAND     = 4'd9;

    // search holds the coarse window in 50-cycle units in [3:0] and the final
    // window in 200-cycle units in [7:4], so 0x64 gives 200 and 1200 cycles.
    localparam logic [4:0] NINT_RESET    = 5'd24;
    localparam logic [7:0] SEARCH_RESET  = 8'h64;

    // mash111 sends nint - 3 to nint + 4 and clamps the ratio to 21 to 28, so
    // only nint 24 is sent unclamped for every frac. Any other commit is
    // refused, because the clamp's lost ratio would wind up the DAC's error.
    localparam logic [4:0] NINT_SENT     = 5'd24;

    logic [4:0]  nint_shadow, nint_commit, nint_hold;
    logic [23:0] frac_shadow, frac_commit, frac_hold;
    logic        lost, refused;
    logic        commit_write, sendable, override_clear;
    logic        pending, request, acknowledge, acknowledge_ref, request_div;
    logic        busy;

    // =========================================================================
    // Bus writes
    // =========================================================================
    // The register groups below change only on a bus write or a commit, so
    // their clocks are gated and they draw no clock power in lock.
    logic clk_write, clk_commit, clk_hold, clk_apply;

    clock_gate u_gate_write  (.clk(clk_ref), .enable(reg_we),       .gated_clk(clk_write));
    clock_gate u_gate_commit (.clk(clk_ref), .enable(commit_pulse), .gated_clk(clk_commit));
    clock_gate u_gate_hold   (.clk(clk_ref), .enable(pending),      .gated_clk(clk_hold));
    clock_gate u_gate_apply  (.clk(clk_div), .enable(request_div),  .gated_clk(clk_apply));

    assign commit_write   = reg_we && (reg_addr == ADDR_COMMIT);
    assign sendable       = (nint_shadow == NINT_SENT);
    assign override_clear = reg_we && (reg_addr == ADDR_CTRL) && override_enable && !reg_wdata[2];

    always_ff @(posedge clk_write or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            run             <= 1'b0;
            standby_request <= 1'b0;
            override_enable <= 1'b0;
            nint_shadow     <= NINT_RESET;
            frac_shadow     <= '0;
            band_override   <= '0;
            search_tuning   <= SEARCH_RESET;
            refused         <= 1'b0;
        end else begin
            // every commit write sets or clears it
            if (commit_write)
                refused <= !sendable;

            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL:     {override_enable, standby_request, run} <= reg_wdata[2:0];
                    ADDR_NINT:     nint_shadow         <= reg_wdata[4:0];
                    ADDR_FRAC0:    frac_shadow[7:0]    <= reg_wdata;
                    ADDR_FRAC1:    frac_shadow[15:8]   <= reg_wdata;
                    ADDR_FRAC2:    frac_shadow[23:16]  <= reg_wdata;
                    ADDR_BAND_OVR: band_override       <= reg_wdata[4:0];
                    ADDR_SEARCH:   search_tuning       <= reg_wdata;
                    default:       ;
                endcase
            end
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            commit_pulse <= 1'b0;
        else
            commit_pulse <= commit_write && sendable;
    end

    // =========================================================================
    // Commit and handshake into clk_div
    // =========================================================================
    // A commit is copied at once, then sent with a four-phase request and
    // acknowledge. clk_div stops in standby and before the first start, so a
    // commit can wait here for any time; a second one overwrites the copy and
    // is sent after the transfer in progress.
    always_ff @(posedge clk_commit or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            nint_commit <= NINT_RESET;
            frac_commit <= '0;
        end else if (commit_pulse) begin
            nint_commit <= nint_shadow;
            frac_commit <= frac_shadow;
        end
    end

    always_ff @(posedge clk_hold or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            nint_hold <= NINT_RESET;
            frac_hold <= '0;
        end else if (pending && !commit_pulse && !request && !acknowledge_ref) begin
            nint_hold <= nint_commit;
            frac_hold <= frac_commit;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            pending <= 1'b0;
            request <= 1'b0;
        end else begin
            if (commit_pulse) begin
                pending <= 1'b1;
            end else if (pending && !request && !acknowledge_ref) begin
                pending <= 1'b0;
                request <= 1'b1;
            end

            if (request && acknowledge_ref)
                request <= 1'b0;
        end
    end

    sync2 u_sync_request (
        .clk   (clk_div),
        .rst_n (rst_div_n),
        .d     (request),
        .q     (request_div)
    );

    // hold is stable for as long as request is high
    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n)
            acknowledge <= 1'b0;
        else
            acknowledge <= request_div;
    end

    always_ff @(posedge clk_apply or negedge rst_div_n) begin
        if (!rst_div_n) begin
            nint_div <= NINT_RESET;
            frac_div <= '0;
        end else if (request_div && !acknowledge) begin
            nint_div <= nint_hold;
            frac_div <= frac_hold;
        end
    end

    sync2 u_sync_acknowledge (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (acknowledge),
        .q     (acknowledge_ref)
    );

    assign busy    = pending | request | acknowledge_ref;
    assign applied = !busy;

    // High for the clk_div cycle whose last edge loads the new ratio. mash111
    // clears itself on the falling edge after that load and takes the ratio
    // on the next one.
    assign mash_restart = request_div && !acknowledge;

    // =========================================================================
    // Status flags
    // =========================================================================
    // The search-needed flag starts set, so the first start always searches.
    // Clearing the override sets it as a commit does, so the band used after
    // the override is always one that a search chose.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            search_needed <= 1'b1;
            lost          <= 1'b0;
        end else begin
            if (commit_pulse || override_clear)
                search_needed <= 1'b1;
            else if (search_complete)
                search_needed <= 1'b0;

            if (commit_pulse || !run)
                lost <= 1'b0;
            else if (loss)
                lost <= 1'b1;
        end
    end

    // =========================================================================
    // Bus reads
    // =========================================================================
    // The read port is registered, so a read takes one clk_ref cycle. The
    // port's budgets leave too little of the period for the decode alone.
    logic [7:0] read_data;

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:     read_data = {5'd0, override_enable, standby_request, run};
            ADDR_NINT:     read_data = {3'd0, nint_shadow};
            ADDR_FRAC0:    read_data = frac_shadow[7:0];
            ADDR_FRAC1:    read_data = frac_shadow[15:8];
            ADDR_FRAC2:    read_data = frac_shadow[23:16];
            ADDR_BAND_OVR: read_data = {3'd0, band_override};
            ADDR_SEARCH:   read_data = search_tuning;
            ADDR_STATUS:   read_data = {refused, search_needed, asleep, searching, busy,
                                        search_fail, lost, lock};
            ADDR_BAND:     read_data = {3'd0, band};
            default:       read_data = 8'd0;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            reg_rdata <= 8'd0;
        else
            reg_rdata <= read_data;
    end

endmodule
