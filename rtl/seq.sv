// -----------------------------------------------------------------------------
// seq.sv   Cold start, search restart, standby and failure sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq (
    input  logic clk_ref,
    input  logic rst_n,

    input  logic run,
    input  logic standby_request,
    input  logic override_enable,
    input  logic commit_pulse,
    input  logic search_needed,
    input  logic applied,

    output logic search_enable,
    input  logic search_div_en,
    input  logic search_done,
    input  logic search_fail,
    output logic search_complete,

    output logic standby_enable,
    input  logic standby_vco_en,
    input  logic standby_div_en,
    input  logic standby_cp_en,
    input  logic awake,

    output logic lock_enable,
    output logic failed,
    output logic vco_en,
    output logic div_en,
    output logic cp_en,
    output logic park
);

    // =========================================================================
    // Timing
    // =========================================================================
    localparam logic [9:0] BIAS_CYCLES    = 10'd500;
    localparam logic [9:0] PARK_CYCLES    = 10'd100;
    localparam logic [9:0] VCO_CYCLES     = 10'd64;
    localparam logic [9:0] RELEASE_CYCLES = 10'd2;

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        PARK,
        VCO,
        SEARCH,
        RELEASE,
        LOCK,
        FAIL,
        SLEEP
    } state_t;

    state_t     state;
    logic [9:0] timer;
    logic       search_finished;

    // With the band override the search only waits for the modulator to
    // take a pending commit, while the divider runs.
    assign search_finished = override_enable ? applied : search_done;

    // =========================================================================
    // States
    // =========================================================================
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
        end else if (!run) begin
            state <= OFF;
            timer <= '0;
        end else begin
            // Only the states below read the timer, and each is entered with
            // it cleared, so it holds in the others.
            if (state == BIAS || state == PARK || state == VCO || state == RELEASE)
                timer <= timer + 10'd1;

            case (state)
                OFF: begin
                    state <= BIAS;
                    timer <= '0;
                end

                BIAS:
                    if (timer == BIAS_CYCLES - 10'd1) begin
                        state <= PARK;
                        timer <= '0;
                    end

                PARK:
                    if (timer == PARK_CYCLES - 10'd1) begin
                        state <= VCO;
                        timer <= '0;
                    end

                VCO:
                    if (standby_request) begin
                        state <= SLEEP;
                    end else if (timer == VCO_CYCLES - 10'd1) begin
                        state <= SEARCH;
                        timer <= '0;
                    end

                // a new commit restarts the search from its first decision
                SEARCH:
                    if (standby_request) begin
                        state <= SLEEP;
                    end else if (commit_pulse) begin
                        state <= VCO;
                        timer <= '0;
                    end else if (search_finished) begin
                        state <= RELEASE;
                        timer <= '0;
                    end else if (search_fail) begin
                        state <= FAIL;
                    end

                RELEASE:
                    if (standby_request) begin
                        state <= SLEEP;
                    end else if (search_needed) begin
                        state <= VCO;
                        timer <= '0;
                    end else if (timer == RELEASE_CYCLES - 10'd1) begin
                        state <= LOCK;
                    end

                LOCK:
                    if (standby_request) begin
                        state <= SLEEP;
                    end else if (search_needed) begin
                        state <= VCO;
                        timer <= '0;
                    end

                // only a new commit leaves a failed search
                FAIL:
                    if (commit_pulse) begin
                        state <= VCO;
                        timer <= '0;
                    end

                SLEEP:
                    if (!standby_request && search_needed) begin
                        state <= VCO;
                        timer <= '0;
                    end else if (awake) begin
                        state <= LOCK;
                    end

                default:
                    state <= OFF;
            endcase
        end
    end

    // =========================================================================
    // Outputs
    // =========================================================================
    assign search_enable   = (state == SEARCH);
    assign search_complete = (state == SEARCH) && search_finished
                          && !commit_pulse && !standby_request;
    assign standby_enable  = (state == SLEEP);
    assign lock_enable     = (state == LOCK);
    assign failed          = (state == FAIL);

    always_comb begin
        vco_en = 1'b0;
        div_en = 1'b0;
        cp_en  = 1'b0;
        park   = 1'b1;
        case (state)
            VCO: begin
                vco_en = 1'b1;
            end
            SEARCH: begin
                vco_en = 1'b1;
                div_en = search_div_en;
            end
            RELEASE: begin
                vco_en = 1'b1;
                park   = 1'b0;
            end
            // The divider and the pump start on one reference edge, so the
            // detector sees the next reference edge ahead of the first divider
            // edge. A pump started a cycle later would meet that divider edge
            // alone and pump down for most of a cycle.
            LOCK: begin
                vco_en = 1'b1;
                div_en = 1'b1;
                cp_en  = 1'b1;
                park   = 1'b0;
            end
            // the filter is held unless the band is to be searched again
            SLEEP: begin
                vco_en = standby_vco_en;
                div_en = standby_div_en;
                cp_en  = standby_cp_en;
                park   = search_needed;
            end
            default: ;
        endcase
    end

endmodule
