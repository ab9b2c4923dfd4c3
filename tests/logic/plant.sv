// -----------------------------------------------------------------------------
// plant.sv   Behavioural oscillator, divider and loop for Icarus tests
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A phase-domain stand-in for the analog blocks, light enough for Icarus. The
// divider counts the modulator's ratios in oscillator periods. The pump and
// filter act at each divider edge, the integral path on vctrl and the
// proportional path as a phase step, so the oscillator's frequency is its
// mean over every divider period.
// Band 0 is the highest frequency, as in the oscillator's bank.
module plant #(
    parameter real BAND_HIGH = 2.6345e9,
    parameter real BAND_STEP = 12.0e6,
    parameter real KVCO      = 36.0e6
) (
    input  logic       clk_ref,
    input  logic [4:0] band,
    input  logic [4:0] ndiv,
    input  logic       vco_en,
    input  logic       div_en,
    input  logic       cp_en,
    input  logic       park,
    output logic       clk_div
);

    // =========================================================================
    // Values
    // =========================================================================
    localparam real T_REF      = 10.0;     // ns
    localparam real VMID       = 0.9;
    localparam real V_LOW      = 0.4;
    localparam real V_HIGH     = 1.4;
    localparam real DELAY      = 1.0;      // ns, last oscillator edge to divout
    localparam real OFFSET     = 1.2;      // ns, divider edge after reference in lock
    localparam real GAIN_PHASE = 0.05;     // share of the phase error removed at an edge
    localparam real GAIN_INT   = 0.0034;   // V per ns and divider edge
    localparam real PARK_RATE  = 10.0 / 1500.0;

    real vctrl = VMID;
    real step  = 0.0;
    real edge_time, start_time, period, error;

    function automatic real frequency();
        return BAND_HIGH - BAND_STEP * band + KVCO * (vctrl - VMID);
    endfunction

    initial clk_div = 1'b0;

    // =========================================================================
    // Filter park
    // =========================================================================
    always @(posedge clk_ref)
        if (park && !cp_en)
            vctrl = vctrl + (VMID - vctrl) * PARK_RATE;

    // =========================================================================
    // Divider
    // =========================================================================
    always @(posedge div_en) begin : divider
        start_time = $realtime;
        edge_time  = $floor(start_time / T_REF + 0.5) * T_REF;
        forever begin
            if (!vco_en)
                @(posedge vco_en);
            if ($isunknown(ndiv))
                $fatal(1, "plant: ndiv unknown at %0t", $realtime);
            period    = ndiv * 1.0e9 / frequency();
            edge_time = edge_time + period - step;
            #(edge_time + DELAY - $realtime);
            clk_div = 1'b1;

            // pump and filter
            if (cp_en && !park) begin
                error = edge_time + DELAY
                      - $floor((edge_time + DELAY) / T_REF + 0.5) * T_REF - OFFSET;
                vctrl = vctrl + GAIN_INT * error;
                step  = GAIN_PHASE * error;
                if (vctrl < V_LOW)  vctrl = V_LOW;
                if (vctrl > V_HIGH) vctrl = V_HIGH;
            end else begin
                step = 0.0;
            end

            #(period / 2.0);
            clk_div = 1'b0;
        end
    end

    always @(negedge div_en) begin
        disable divider;
        clk_div = 1'b0;
    end

endmodule
