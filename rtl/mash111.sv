// -----------------------------------------------------------------------------
// mash111.sv   MASH 1-1-1 modulator with accumulated error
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

    logic [23:0] acc1, acc2, acc3;
    logic        carry2_d, carry3_d, carry3_dd;
    logic signed [27:0] err;

    // Accumulator chain
    logic [24:0] sum1, sum2, sum3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[23:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[23:0]};

    // Noise-shaped output, -3 to +4
    logic signed [3:0] y_raw, y;
    logic              y_clamp;

    assign y_raw = $signed({3'b000, sum1[24]})
                 + $signed({3'b000, sum2[24]}) - $signed({3'b000, carry2_d})
                 + $signed({3'b000, sum3[24]}) - $signed({2'b00, carry3_d, 1'b0})
                 + $signed({3'b000, carry3_dd});

    always_comb begin
        y_clamp = 1'b0;
        y       = y_raw;
        if (y_raw < -4'sd3) begin
            y       = -4'sd3;
            y_clamp = 1'b1;
        end else if (y_raw > 4'sd4) begin
            y       = 4'sd4;
            y_clamp = 1'b1;
        end
    end

    // Ratio sent to the counter
    // The ratio is also clamped because 21 to 28 holds for y alone only with nint = 24.
    logic signed [6:0] ratio_raw;
    logic        [4:0] ratio_wrap, ratio;
    logic              ratio_clamp;

    assign ratio_raw  = $signed({2'b00, nint}) + 7'(y);
    assign ratio_wrap = ratio_raw[4:0];

    always_comb begin
        ratio_clamp = 1'b0;
        ratio       = ratio_wrap;
        if (ratio_raw < $signed({2'b00, NDIV_MIN})) begin
            ratio       = NDIV_MIN;
            ratio_clamp = 1'b1;
        end else if (ratio_raw > $signed({2'b00, NDIV_MAX})) begin
            ratio       = NDIV_MAX;
            ratio_clamp = 1'b1;
        end
    end

    // Accumulated error, 24 fractional bits
    // The error integrates the ratio actually sent, and saturates instead of
    // wrapping when a clamp persists.
    localparam logic signed [31:0] ERR_LIMIT = (32'sd1 <<< 27) - 32'sd1;

    logic signed [31:0] y_sent, err_sum, err_round;
    logic signed [27:0] err_next;

    assign y_sent  = $signed({27'd0, ratio}) - $signed({27'd0, nint});
    assign err_sum = 32'(err) + (y_sent <<< 24) - $signed({8'd0, frac});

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

    // Step on the falling edge of clk_div
    // The step after divider edge k sends the ratio that the counter loads at
    // edge k+1, and a qerr equal to round(64 * e(k+1)), the time error of edge
    // k+1 in VCO periods, so qerr is the error before this step's y is added.
    // It changes as window k closes, and the DAC latches it while win is low,
    // so the window that edge k+1 opens carries the error of edge k+1.
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc1      <= 24'd1;     // odd start dithers the LSB
            acc2      <= 24'd0;
            acc3      <= 24'd0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            err       <= '0;
            ndiv      <= 5'd24;
            qerr      <= 9'd0;
            clamp     <= 1'b0;
            qerr_sat  <= 1'b0;
        end else if (en) begin
            acc1      <= sum1[23:0];
            acc2      <= sum2[23:0];
            acc3      <= sum3[23:0];
            carry2_d  <= sum2[24];
            carry3_d  <= sum3[24];
            carry3_dd <= carry3_d;
            err       <= err_next;
            ndiv      <= ratio;
            qerr      <= qerr_next;
            clamp     <= y_clamp | ratio_clamp;
            qerr_sat  <= qerr_over;
        end
    end

endmodule
