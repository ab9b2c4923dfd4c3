// -----------------------------------------------------------------------------
// band_search.sv   Oscillator band search against the reference
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module band_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  tuning,
    input  logic        applied,
    input  logic [11:0] div_count,
    output logic [4:0]  band,
    output logic        div_en,
    output logic        searching,
    output logic        done,
    output logic        fail
);

    // =========================================================================
    // Timing
    // =========================================================================
    localparam logic [11:0] COARSE_UNIT    = 12'd50;
    localparam logic [11:0] FINE_UNIT      = 12'd200;
    localparam logic [11:0] SETTLE_CYCLES  = 12'd8;
    localparam logic [11:0] DRAIN_CYCLES   = 12'd6;
    localparam logic [11:0] COMPARE_CYCLES = 12'd3;
    localparam logic [11:0] APPLY_LIMIT    = 12'd1023;
    localparam logic [4:0]  INDEX_START    = 5'd16;

    typedef enum logic [2:0] {
        IDLE,
        APPLY,
        SETTLE,
        COUNT,
        DRAIN,
        DECIDE,
        FINISHED,
        FAILED
    } state_t;

    typedef enum logic [1:0] {
        COARSE,
        FINE_LOW,
        FINE_HIGH
    } phase_t;

    state_t      state;
    phase_t      phase;
    logic [11:0] timer, window, coarse_window, fine_window;
    logic [11:0] count, count_start, measured, count_low, count_high;
    logic [4:0]  index, result, low, kept, first_low;
    logic [2:0]  bit_index;
    logic        high_known;
    logic        measured_low, closer_high;

    // The count and the measured difference are registered, so a count is
    // read two cycles late.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            measured <= '0;
        end else begin
            count    <= div_count;
            measured <= count - count_start;
        end
    end

    // Windows from the search register
    // A zero field would give an empty window, so it counts as one unit. The
    // windows are registered, and the register field holds still during a
    // search.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse_window <= COARSE_UNIT;
            fine_window   <= FINE_UNIT;
        end else begin
            coarse_window <= COARSE_UNIT * 12'((tuning[3:0] == 4'd0) ? 4'd1 : tuning[3:0]);
            fine_window   <= FINE_UNIT   * 12'((tuning[7:4] == 4'd0) ? 4'd1 : tuning[7:4]);
        end
    end

    assign window    = (phase == COARSE) ? coarse_window : fine_window;
    assign kept      = measured_low ? index : result;
    assign first_low = (kept == 5'd31) ? 5'd30 : kept;

    // =========================================================================
    // Final choice between two neighbouring bands
    // =========================================================================
    // e = 2 (count - W) + 1 is twice the band's offset from the channel in
    // counts, since a count of W - 1 is read for a band on the channel (the
    // first edge comes one divider delay after the release).
    // The errors, distances and comparisons are registered in turn while the
    // sequence drains, so the decision reads only flops.
    logic signed [13:0] error_low, error_high, window_offset;
    logic        [13:0] distance_low, distance_high;
    logic               low_below, high_below;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            measured_low  <= 1'b0;
            window_offset <= '0;
            error_low     <= '0;
            error_high    <= '0;
            distance_low  <= '0;
            distance_high <= '0;
            low_below     <= 1'b0;
            high_below    <= 1'b0;
            closer_high   <= 1'b0;
        end else begin
            measured_low  <= measured < coarse_window;
            window_offset <= 14'(signed'({2'b00, fine_window})) * 14'sd2 - 14'sd1;
            error_low     <= 14'(signed'({2'b00, count_low}))  * 14'sd2 - window_offset;
            error_high    <= 14'(signed'({2'b00, count_high})) * 14'sd2 - window_offset;
            distance_low  <= error_low[13]  ? 14'(-error_low)  : 14'(error_low);
            distance_high <= error_high[13] ? 14'(-error_high) : 14'(error_high);
            low_below     <= error_low[13];
            high_below    <= error_high[13];
            closer_high   <= distance_high < distance_low;
        end
    end

    // =========================================================================
    // Sequence
    // =========================================================================
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            phase       <= COARSE;
            timer       <= '0;
            count_start <= '0;
            count_low   <= '0;
            count_high  <= '0;
            result      <= '0;
            low         <= '0;
            bit_index   <= 3'd4;
            high_known  <= 1'b0;
            index       <= INDEX_START;
            div_en      <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (!enable) begin
            state  <= IDLE;
            div_en <= 1'b0;
            done   <= 1'b0;
            fail   <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            case (state)
                IDLE: begin
                    state     <= APPLY;
                    phase     <= COARSE;
                    timer     <= '0;
                    result    <= '0;
                    bit_index <= 3'd4;
                    index     <= INDEX_START;
                    div_en    <= 1'b1;
                end

                // let a waiting commit reach the modulator
                APPLY: begin
                    timer <= timer + 12'd1;
                    if (applied) begin
                        state  <= SETTLE;
                        timer  <= '0;
                        div_en <= 1'b0;
                    end else if (timer == APPLY_LIMIT) begin
                        state  <= FAILED;
                        div_en <= 1'b0;
                        fail   <= 1'b1;
                    end
                end

                SETTLE: begin
                    timer <= timer + 12'd1;
                    if (timer == SETTLE_CYCLES) begin
                        state       <= COUNT;
                        timer       <= 12'd1;
                        count_start <= count;
                        div_en      <= 1'b1;
                    end
                end

                COUNT: begin
                    timer <= timer + 12'd1;
                    if (timer == window) begin
                        state  <= DRAIN;
                        timer  <= '0;
                        div_en <= 1'b0;
                    end
                end

                // counts taken, then the comparisons settle in their flops
                DRAIN: begin
                    timer <= timer + 12'd1;
                    if (timer == DRAIN_CYCLES + 12'd2) begin
                        case (phase)
                            FINE_LOW:  count_low  <= measured;
                            FINE_HIGH: count_high <= measured;
                            default:   ;
                        endcase
                    end
                    if (timer == DRAIN_CYCLES + 12'd2 + COMPARE_CYCLES)
                        state <= DECIDE;
                end

                DECIDE: begin
                    state <= SETTLE;
                    timer <= '0;
                    case (phase)
                        // successive approximation, a bit kept while the band is low
                        COARSE: begin
                            result <= kept;
                            if (bit_index == 3'd0) begin
                                low        <= first_low;
                                index      <= first_low;
                                high_known <= 1'b0;
                                phase      <= FINE_LOW;
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                index     <= kept | (5'd1 << (bit_index - 3'd1));
                            end
                        end

                        // A band above the channel leaves the next one above it too,
                        // so the search steps down without measuring that one.
                        FINE_LOW: begin
                            if (high_known) begin
                                state <= DECIDE;
                                phase <= FINE_HIGH;
                            end else if (low_below) begin
                                index <= low + 5'd1;
                                phase <= FINE_HIGH;
                            end else if (low == 5'd0) begin
                                state <= FAILED;
                                fail  <= 1'b1;
                            end else begin
                                low        <= low - 5'd1;
                                index      <= low - 5'd1;
                                count_high <= count_low;
                                high_known <= 1'b1;
                            end
                        end

                        // both measured: choose, or step on towards the channel
                        FINE_HIGH: begin
                            high_known <= 1'b1;
                            if (low_below && high_below) begin
                                if (low == 5'd30) begin
                                    state <= FAILED;
                                    fail  <= 1'b1;
                                end else begin
                                    low        <= low + 5'd1;
                                    index      <= low + 5'd2;
                                    count_low  <= count_high;
                                    high_known <= 1'b0;
                                end
                            end else if (!low_below && !high_below) begin
                                if (low == 5'd0) begin
                                    state <= FAILED;
                                    fail  <= 1'b1;
                                end else begin
                                    low        <= low - 5'd1;
                                    index      <= low - 5'd1;
                                    count_high <= count_low;
                                    phase      <= FINE_LOW;
                                end
                            end else begin
                                state <= FINISHED;
                                done  <= 1'b1;
                                index <= closer_high ? low + 5'd1 : low;
                            end
                        end

                        default: ;
                    endcase
                end

                FINISHED, FAILED: ;

                default: state <= IDLE;
            endcase
        end
    end

    // Band 0 is the highest frequency, so the search runs on the inverted code.
    assign band = ~index;

    assign searching = enable && (state != IDLE) && (state != FINISHED) && (state != FAILED);

endmodule
