// -----------------------------------------------------------------------------
// mash111.sv   Pipelined MASH 1-1-1 modulator with accumulated error
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mash111 (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    output logic [4:0]  ndiv,
    output logic [8:0]  qerr,
    output logic        clamp,
    output logic        qerr_sat
);

    localparam logic [4:0] NDIV_MIN = 5'd21;
    localparam logic [4:0] NDIV_MAX = 5'd28;
    localparam int         LATENCY  = 6;

    // Every stage below runs one step behind the one before it, so the ratio
    // and the error of modulator step j leave at step j + 6. Stages start one
    // by one after reset and hold until then, which makes the sequence the
    // unpipelined one delayed by six steps with the reset outputs in front.
    logic [LATENCY-1:0] filled;

    // =========================================================================
    // Inputs
    // =========================================================================
    // nint and frac come from rising-edge flops, so they are sampled first
    // to keep the half period out of the adders.
    logic [4:0]  nint_q;
    logic [23:0] frac_q;
    logic [3:0][23:0] frac_delay;

    // =========================================================================
    // Accumulators
    // =========================================================================
    // Each stage adds the registered accumulator of the stage before it.
    logic [23:0] acc1, acc2, acc3;
    logic [24:0] sum1, sum2, sum3;
    logic        carry1, carry2, carry3;
    logic [1:0]  carry1_d;
    logic [1:0]  carry2_d;
    logic [1:0]  carry3_d;

    assign sum1 = {1'b0, acc1} + {1'b0, frac_q};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // =========================================================================
    // Cancellation network, -3 to +4
    // =========================================================================
    // carry1_d[1], carry2_d[0] and carry3 belong to the same modulator step.
    logic signed [3:0] y_raw, y_next, y;
    logic              y_clamp_next, y_clamp;

    assign y_raw = $signed({3'b000, carry1_d[1]})
                 + $signed({3'b000, carry2_d[0]}) - $signed({3'b000, carry2_d[1]})
                 + $signed({3'b000, carry3})      - $signed({2'b00, carry3_d[0], 1'b0})
                 + $signed({3'b000, carry3_d[1]});

    always_comb begin
        y_clamp_next = 1'b0;
        y_next       = y_raw;
        if (y_raw < -4'sd3) begin
            y_next       = -4'sd3;
            y_clamp_next = 1'b1;
        end else if (y_raw > 4'sd4) begin
            y_next       = 4'sd4;
            y_clamp_next = 1'b1;
        end
    end

    // =========================================================================
    // Ratio and error step
    // =========================================================================
    // The ratio is also clamped because 21 to 28 holds for y alone only with
    // nint = 24. The error step takes the ratio actually sent and the frac of
    // the modulator step that made it.
    logic signed [6:0]  ratio_raw;
    logic        [4:0]  ratio_wrap, ratio_next, ratio;
    logic               ratio_clamp, clamp_sent;
    logic signed [31:0] error_step_next, error_step;

    assign ratio_raw  = $signed({2'b00, nint_q}) + 7'(y);
    assign ratio_wrap = ratio_raw[4:0];

    always_comb begin
        ratio_clamp = 1'b0;
        ratio_next  = ratio_wrap;
        if (ratio_raw < $signed({2'b00, NDIV_MIN})) begin
            ratio_next  = NDIV_MIN;
            ratio_clamp = 1'b1;
        end else if (ratio_raw > $signed({2'b00, NDIV_MAX})) begin
            ratio_next  = NDIV_MAX;
            ratio_clamp = 1'b1;
        end
    end

    assign error_step_next = (($signed({27'd0, ratio_next}) - $signed({27'd0, nint_q})) <<< 24)
                           - $signed({8'd0, frac_delay[3]});

    // =========================================================================
    // Accumulated error, 24 fractional bits
    // =========================================================================
    // The error saturates instead of wrapping when a clamp persists.
    localparam logic signed [31:0] ERR_LIMIT = (32'sd1 <<< 27) - 32'sd1;

    logic signed [27:0] err, err_next;
    logic signed [31:0] err_sum, err_round;

    assign err_sum = 32'(err) + error_step;

    always_comb begin
        if (err_sum > ERR_LIMIT)
            err_next = 28'(ERR_LIMIT);
        else if (err_sum < -ERR_LIMIT)
            err_next = 28'(-ERR_LIMIT);
        else
            err_next = 28'(err_sum);
    end

    // Error rounded to 1/64 VCO period
    logic signed [8:0] qerr_next;
    logic              qerr_over;

    assign err_round = (32'(err) + 32'sd131072) >>> 18;

    always_comb begin
        qerr_over = 1'b0;
        qerr_next = 9'(err_round);
        if (err_round > 32'sd255) begin
            qerr_next = 9'sd255;
            qerr_over = 1'b1;
        end else if (err_round < -32'sd255) begin
            qerr_next = -9'sd255;
            qerr_over = 1'b1;
        end
    end

    // =========================================================================
    // Step on the falling edge of clk_div
    // =========================================================================
    // The step after divider edge k sends the ratio that the counter loads at
    // edge k+1, and a qerr equal to round(64 * e(k+1)), the time error of edge
    // k+1 in VCO periods, so qerr is the error before this step's ratio is
    // added. It changes as window k closes, and the DAC latches it while win
    // is low, so the window that edge k+1 opens carries the error of edge k+1.
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            filled     <= '0;
            nint_q     <= 5'd24;
            frac_q     <= '0;
            frac_delay <= '0;
            acc1       <= 24'd1;    // odd start dithers the LSB
            acc2       <= 24'd0;
            acc3       <= 24'd0;
            carry1     <= 1'b0;
            carry2     <= 1'b0;
            carry3     <= 1'b0;
            carry1_d   <= '0;
            carry2_d   <= '0;
            carry3_d   <= '0;
            y          <= '0;
            y_clamp    <= 1'b0;
            ratio      <= 5'd24;
            clamp_sent <= 1'b0;
            error_step <= '0;
            err        <= '0;
            ndiv       <= 5'd24;
            qerr       <= 9'd0;
            clamp      <= 1'b0;
            qerr_sat   <= 1'b0;
        end else if (en) begin
            filled <= {filled[LATENCY-2:0], 1'b1};

            // inputs
            nint_q     <= nint;
            frac_q     <= frac;
            frac_delay <= {frac_delay[2:0], frac_q};

            // accumulators, each started once its input holds a real step
            if (filled[0]) begin
                acc1   <= sum1[23:0];
                carry1 <= sum1[24];
            end
            if (filled[1]) begin
                acc2   <= sum2[23:0];
                carry2 <= sum2[24];
            end
            if (filled[2]) begin
                acc3   <= sum3[23:0];
                carry3 <= sum3[24];
            end
            carry1_d <= {carry1_d[0], carry1};
            carry2_d <= {carry2_d[0], carry2};
            carry3_d <= {carry3_d[0], carry3};

            // noise-shaped output
            y       <= y_next;
            y_clamp <= y_clamp_next;

            // ratio and error step
            ratio      <= ratio_next;
            clamp_sent <= y_clamp | ratio_clamp;
            error_step <= error_step_next;

            // outputs
            if (filled[LATENCY-1]) begin
                err      <= err_next;
                ndiv     <= ratio;
                qerr     <= qerr_next;
                clamp    <= clamp_sent;
                qerr_sat <= qerr_over;
            end
        end
    end

endmodule
