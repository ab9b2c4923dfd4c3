// -----------------------------------------------------------------------------
// div_count.sv   Gray-coded divider edge count for the band search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The count is read in the clk_ref domain only while the divider is stopped,
// so the synchronised Gray code is settled when it is used. Gray coding keeps
// a read that meets a late edge within one count.
module div_count (
    input  logic        clk_div,
    input  logic        rst_div_n,
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    output logic [11:0] count
);

    logic [11:0] binary, binary_next, gray, gray_ref;
    logic [10:0] binary_low;

    // Count in the clk_div domain
    // The Gray code's MSB is the binary MSB, so only gray holds that bit.
    // A separate binary flop would be merged with it under the binary name,
    // and the crossing's bound in the SDC would then miss that bit.
    assign binary      = {gray[11], binary_low};
    assign binary_next = binary + 12'd1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary_low <= '0;
            gray       <= '0;
        end else begin
            binary_low <= binary_next[10:0];
            gray       <= binary_next ^ (binary_next >> 1);
        end
    end

    // Crossing to clk_ref
    sync2 #(.WIDTH(12)) u_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .d     (gray),
        .q     (gray_ref)
    );

    always_comb begin
        for (int i = 0; i < 12; i++)
            count[i] = ^(gray_ref >> i);
    end

endmodule
