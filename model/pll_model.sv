// -----------------------------------------------------------------------------
// pll_model.sv   pll_ctrl closed around the analog models
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module pll_model (
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       clk_ref
);

    logic [4:0] band, ndiv;
    logic [8:0] qerr;
    int         code_bits;
    logic       vco_en, div_en, cp_en, park;
    logic       clk_div;
    logic [4:0] fresh_ndiv;
    logic [8:0] fresh_qerr;
    logic       fresh_rst_n;

    // Analog values for benches
    real vctrl;           // V
    real fvco;            // Hz
    real time_error;      // s, divout edge less the nearest rising clk_ref edge

    pll_ctrl u_ctrl (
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

    // modulator released from reset at a phase step's realignment (+restart)
    /* verilator lint_off PINCONNECTEMPTY */
    mash111 u_fresh (
        .clk_div  (clk_div),
        .rst_n    (fresh_rst_n),
        .en       (1'b1),
        .restart  (1'b0),
        .nint     (u_ctrl.nint_div),
        .frac     (u_ctrl.frac_div),
        .ndiv     (fresh_ndiv),
        .qerr     (fresh_qerr),
        .clamp    (),
        .qerr_sat ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // qerr is as wide as pll_ctrl makes it, at most the 9 bits of the net
    assign code_bits = $bits(u_ctrl.qerr);

    pll_analog u_analog (
        .band        (band),
        .ndiv        (ndiv),
        .qerr        (qerr),
        .code_bits   (code_bits),
        .nint        (u_ctrl.nint_div),
        .frac        (u_ctrl.frac_div),
        .vco_en      (vco_en),
        .div_en      (div_en),
        .cp_en       (cp_en),
        .park        (park),
        .fresh_ndiv  (fresh_ndiv),
        .fresh_qerr  (fresh_qerr),
        .fresh_rst_n (fresh_rst_n),
        .clk_ref     (clk_ref),
        .divout      (clk_div),
        .vctrl       (vctrl),
        .fvco        (fvco),
        .time_error  (time_error)
    );

    // =========================================================================
    // Checks
    // =========================================================================
    initial
        if ($bits(u_fresh.qerr) != $bits(u_ctrl.qerr))
            $fatal(1, "pll_model: the two modulators' qerr differ in width");

    always @(posedge clk_ref)
        if (lock && u_ctrl.failed)
            $fatal(1, "pll_model: lock asserted while the band search has failed");

endmodule
