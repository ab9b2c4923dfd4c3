// -----------------------------------------------------------------------------
// standby.sv   Standby and wake of oscillator, divider and pump
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module standby (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic enable,
    input  logic request,
    output logic asleep,
    output logic vco_en,
    output logic div_en,
    output logic cp_en,
    output logic awake
);

    localparam logic [5:0] START_CYCLES = 6'd32;

    typedef enum logic [1:0] {
        IDLE,
        SLEEP,
        START,
        RUN
    } state_t;

    state_t     state;
    logic [5:0] timer;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
        end else if (!enable) begin
            state <= IDLE;
            timer <= '0;
        end else begin
            case (state)
                IDLE:
                    state <= SLEEP;

                SLEEP:
                    if (!request) begin
                        state <= START;
                        timer <= '0;
                    end

                // oscillator settling before the divider is released
                START: begin
                    timer <= timer + 6'd1;
                    if (request)
                        state <= SLEEP;
                    else if (timer == START_CYCLES - 6'd1)
                        state <= RUN;
                end

                RUN: ;
            endcase
        end
    end

    // divider and pump released on one edge, as at a cold start
    assign asleep = (state == SLEEP);
    assign vco_en = (state == START) || (state == RUN);
    assign div_en = (state == RUN);
    assign cp_en  = (state == RUN);
    assign awake  = (state == RUN);

endmodule
