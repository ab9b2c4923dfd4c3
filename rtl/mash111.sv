// -----------------------------------------------------------------------------
// mash111.sv   Pipelined MASH 1-1-1 modulator with accumulated error
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module mash111 (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        en,
    input  logic        restart,
    input  logic [4:0]  nint,
    input  logic [23:0] frac,
    output logic [4:0]  ndiv,
    output logic [8:0]  qerr,
    output logic        clamp,
    output logic        qerr_sat
);

    localparam logic [4:0] NDIV_MIN   = 5'd21;
    localparam logic [4:0] NDIV_MAX   = 5'd28;
    localparam logic [4:0] NDIV_RESET = 5'd24;
    localparam int         LATENCY  = 8;

    // The ratio and the error of modulator step j leave at step j + 8. Every
    // stage holds until its first real input arrives, so the sequence is the
    // unpipelined one delayed by eight steps, with the reset outputs in front.
    logic [LATENCY-1:0] filled;

    // ndiv is held as its difference from the reset value, so that no output
    // flop needs an asynchronous set, which is too slow for the half period
    // the output is given.
    logic [4:0] ndiv_code;

    assign ndiv = ndiv_code ^ NDIV_RESET;

    // =========================================================================
    // Inputs
    // =========================================================================
    // nint and frac come from rising-edge flops, so they are sampled first
    // to keep the half period out of the adders.
    logic [4:0]  nint_q;
    logic [23:0] frac_q;
    logic [7:0]  frac_middle;
    logic [1:0][7:0] frac_top;

    // The skew registers and the fill flags change only in the steps after
    // a new ratio and after reset, so their clock is gated. The enable is set
    // exactly when one of them would change, so the gating cannot alter the
    // sequence. nint_q and frac_q stay on clk_div, because a compare against
    // the rising-edge inputs would not reach the gate within the half period.
    logic skew_change, clk_skew;
    logic restart_q;

    assign skew_change = restart_q || en && (frac_q[15:8] != frac_middle
                                || frac_q[23:16] != frac_top[0]
                                || frac_top[0] != frac_top[1]
                                || !filled[LATENCY-1]);

    clock_gate_falling u_gate_skew (
        .clk       (clk_div),
        .enable    (skew_change),
        .gated_clk (clk_skew)
    );

    // =========================================================================
    // Accumulators
    // =========================================================================
    // Every 24-bit accumulator is split into three bytes with registered
    // carries, byte i running i steps behind byte 0, because a 24-bit carry
    // does not fit one clk_div period at the slow corner. Each MASH stage
    // adds the registered accumulator of the stage before it.
    logic [2:0][7:0] acc1, acc2, acc3;
    logic [2:0][7:0] in1;
    logic [2:0][8:0] sum1, sum2, sum3;
    logic [2:0]      part1, part2, part3;
    logic            carry1, carry2, carry3;

    assign carry1 = part1[2];
    assign carry2 = part2[2];
    assign carry3 = part3[2];
    logic [1:0]      carry1_d, carry2_d, carry3_d;

    assign in1 = {frac_top[1], frac_middle, frac_q[7:0]};

    // bytes start one by one, once their input holds a real step
    logic [2:0][7:0] acc1_next, acc2_next, acc3_next;
    logic [2:0]      part1_next, part2_next, part3_next;

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            sum1[i] = {1'b0, acc1[i]} + {1'b0, in1[i]}  + ((i == 0) ? 9'd0 : 9'(part1[i-1]));
            sum2[i] = {1'b0, acc2[i]} + {1'b0, acc1[i]} + ((i == 0) ? 9'd0 : 9'(part2[i-1]));
            sum3[i] = {1'b0, acc3[i]} + {1'b0, acc2[i]} + ((i == 0) ? 9'd0 : 9'(part3[i-1]));
            {part1_next[i], acc1_next[i]} = filled[i]     ? sum1[i] : {part1[i], acc1[i]};
            {part2_next[i], acc2_next[i]} = filled[i + 1] ? sum2[i] : {part2[i], acc2[i]};
            {part3_next[i], acc3_next[i]} = filled[i + 2] ? sum3[i] : {part3[i], acc3[i]};
        end
    end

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
    // Ratio sent to the counter
    // =========================================================================
    // The ratio is also clamped because 21 to 28 holds for y alone only with
    // nint = 24. Each choice of the sent step (ratio - nint) is ready before
    // the clamp decides.
    logic signed [6:0] ratio_raw;
    logic        [4:0] ratio_wrap, ratio_next, ratio;
    logic              ratio_clamp, clamp_sent;
    logic signed [6:0] step_high, step_low, step_next, step;

    assign ratio_raw  = $signed({2'b00, nint_q}) + 7'(y);
    assign ratio_wrap = ratio_raw[4:0];
    assign step_high  = 7'(NDIV_MAX) - $signed({2'b00, nint_q});
    assign step_low   = 7'(NDIV_MIN) - $signed({2'b00, nint_q});

    always_comb begin
        ratio_clamp = 1'b0;
        ratio_next  = ratio_wrap;
        step_next   = 7'(y);
        if (ratio_raw < $signed({2'b00, NDIV_MIN})) begin
            ratio_next  = NDIV_MIN;
            ratio_clamp = 1'b1;
            step_next   = step_low;
        end else if (ratio_raw > $signed({2'b00, NDIV_MAX})) begin
            ratio_next  = NDIV_MAX;
            ratio_clamp = 1'b1;
            step_next   = step_high;
        end
    end

    // =========================================================================
    // Accumulated error
    // =========================================================================
    // The error is kept as a whole part and a 24-bit fraction, offset by
    // 1/128 period so that qerr, round(64 e), is read off its bits without an
    // adder. The fraction starts at 0x020000 and adds -frac where acc1, which
    // starts at 1, adds frac, so it always equals 0x020001 - acc1 modulo 2^24
    // and is not accumulated on its own. Its top byte comes from acc1's top
    // byte less the borrow of the lower bytes, which is registered beside
    // their skew. Its carry is one less the accumulator's carry and the
    // change of wrapped, which is set while acc1 lies above 0x020001.
    // The whole part adds the sent step minus one and the fraction's carry
    // once that step is ready.
    // The whole part saturates at -8 and +7 instead of wrapping when a clamp
    // persists. Its register holds the value before that limit and the next
    // step starts from the limited one, so the limit is chosen from the
    // register alone. qerr saturates at 4 periods and is read from it as is.
    logic            borrow_low, borrow_middle;
    logic [5:0]      fraction_top;
    logic            wrapped, wrapped_d;
    logic            error_carry;
    logic [3:0]      error_carry_d;
    logic [4:0][5:0] error_top_d;

    logic signed [6:0]  error_whole, whole_limited;
    logic        [5:0]  error_top;
    logic signed [8:0]  error_code;

    assign fraction_top = 6'((8'h02 - acc1[2] - 8'(borrow_middle)) >> 2);
    assign wrapped      = (acc1[2] > 8'h02) || (acc1[2] == 8'h02 && borrow_middle);
    assign error_carry  = !(carry1 ^ wrapped ^ wrapped_d);

    always_comb begin
        whole_limited = error_whole;
        if (error_whole > 7'sd7)
            whole_limited = 7'sd7;
        else if (error_whole < -7'sd8)
            whole_limited = -7'sd8;
    end

    // Error rounded to 1/64 VCO period
    logic signed [8:0] qerr_next;
    logic              qerr_over;

    assign error_top  = error_top_d[4];
    assign error_code = {error_whole[2:0], error_top};

    always_comb begin
        qerr_over = 1'b0;
        qerr_next = error_code;
        if (error_whole >= 7'sd4) begin
            qerr_next = 9'sd255;
            qerr_over = 1'b1;
        end else if (error_whole < -7'sd4 || (error_whole == -7'sd4 && error_top == 6'd0)) begin
            qerr_next = -9'sd255;
            qerr_over = 1'b1;
        end
    end

    // =========================================================================
    // Restart
    // =========================================================================
    // restart is sampled first, so that its fan-out into every register has a
    // whole period. The step after it returns every register to its reset
    // value, and the step after that takes the new nint and frac.
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n)
            restart_q <= 1'b0;
        else
            restart_q <= restart;
    end

    // =========================================================================
    // Step on the falling edge of clk_div
    // =========================================================================
    // The step after divider edge k sends the ratio that the counter loads at
    // edge k+1, and a qerr equal to round(64 * e(k+1)), the time error of edge
    // k+1 in VCO periods, so qerr is the error before this step's ratio is
    // added. It changes as window k closes, and the DAC latches it while win
    // is low, so the window that edge k+1 opens carries the error of edge k+1.
    always_ff @(negedge clk_skew or negedge rst_n) begin
        if (!rst_n) begin
            filled      <= '0;
            frac_middle <= '0;
            frac_top    <= '0;
        end else if (restart_q) begin
            filled      <= '0;
            frac_middle <= '0;
            frac_top    <= '0;
        end else if (en) begin
            filled      <= {filled[LATENCY-2:0], 1'b1};
            frac_middle <= frac_q[15:8];
            frac_top    <= {frac_top[0], frac_q[23:16]};
        end
    end

    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            nint_q         <= 5'd24;
            frac_q         <= '0;
            acc1           <= 24'd1;    // odd start dithers the LSB
            acc2           <= '0;
            acc3           <= '0;
            part1          <= '0;
            part2          <= '0;
            part3          <= '0;
            carry1_d       <= '0;
            carry2_d       <= '0;
            carry3_d       <= '0;
            y              <= '0;
            y_clamp        <= 1'b0;
            ratio          <= NDIV_RESET;
            step           <= '0;
            clamp_sent     <= 1'b0;
            borrow_low     <= 1'b0;
            borrow_middle  <= 1'b0;
            wrapped_d      <= 1'b0;
            error_carry_d  <= '0;
            error_top_d    <= '0;
            error_whole    <= '0;
            ndiv_code      <= '0;
            qerr           <= 9'd0;
            clamp          <= 1'b0;
            qerr_sat       <= 1'b0;
        end else if (restart_q) begin
            nint_q         <= 5'd24;
            frac_q         <= '0;
            acc1           <= 24'd1;
            acc2           <= '0;
            acc3           <= '0;
            part1          <= '0;
            part2          <= '0;
            part3          <= '0;
            carry1_d       <= '0;
            carry2_d       <= '0;
            carry3_d       <= '0;
            y              <= '0;
            y_clamp        <= 1'b0;
            ratio          <= NDIV_RESET;
            step           <= '0;
            clamp_sent     <= 1'b0;
            borrow_low     <= 1'b0;
            borrow_middle  <= 1'b0;
            wrapped_d      <= 1'b0;
            error_carry_d  <= '0;
            error_top_d    <= '0;
            error_whole    <= '0;
            ndiv_code      <= '0;
            qerr           <= 9'd0;
            clamp          <= 1'b0;
            qerr_sat       <= 1'b0;
        end else if (en) begin
            // inputs, then the skew registers above
            nint_q <= nint;
            frac_q <= frac;

            // accumulator bytes
            acc1           <= acc1_next;
            acc2           <= acc2_next;
            acc3           <= acc3_next;
            part1          <= part1_next;
            part2          <= part2_next;
            part3          <= part3_next;
            carry1_d <= {carry1_d[0], carry1};
            carry2_d <= {carry2_d[0], carry2};
            carry3_d <= {carry3_d[0], carry3};

            // error fraction, delayed to its step
            borrow_low    <= acc1[0] > 8'd1;
            borrow_middle <= (acc1[1] != 8'd0) || borrow_low;
            wrapped_d     <= wrapped;
            error_carry_d <= {error_carry_d[2:0], error_carry};
            error_top_d   <= {error_top_d[3:0], fraction_top};

            // noise-shaped output
            y       <= y_next;
            y_clamp <= y_clamp_next;

            // ratio and its step
            ratio      <= ratio_next;
            step       <= step_next;
            clamp_sent <= y_clamp | ratio_clamp;

            // outputs
            if (filled[LATENCY-1]) begin
                error_whole <= whole_limited + step - 7'sd1 + 7'(error_carry_d[3]);
                ndiv_code   <= ratio ^ NDIV_RESET;
                qerr        <= qerr_next;
                clamp       <= clamp_sent;
                qerr_sat    <= qerr_over;
            end
        end
    end

endmodule


// =============================================================================
// Clock gate for falling-edge flops
// =============================================================================
// It sits in this file because mash111 is also built alone (its testbench and
// the transistor loop's co-simulation). The enable is latched while clk is
// high and the output is held high while disabled, so no falling edge is cut
// or added. The latch holds the inverse of the enable, so that synthesis
// makes the gate a plain OR of the clock and builds no inverter into the
// clock path.
/* verilator lint_off DECLFILENAME */
module clock_gate_falling (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic disable_latched;

    always_latch begin
        if (clk)
            disable_latched = !enable;
    end

    assign gated_clk = clk | disable_latched;

endmodule
/* verilator lint_on DECLFILENAME */
