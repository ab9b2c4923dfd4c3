// -----------------------------------------------------------------------------
// mash111_sequence.sv   Ratios and codes of the co-simulated modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Drives mash111_cosim as the loop decks do (rst_n low from the start,
// released with en, then clk_div) and prints the outputs held before the
// first clk_div edge and after each falling one. +count=N sets the steps.
module mash111_sequence;

    logic [2:0]  controls = 3'b010;   // clk_div rst_n en
    logic [13:0] outputs;
    int          steps, count;

    mash111_cosim wrapper (.controls(controls), .outputs(outputs));

    task automatic show(input string label);
        $display("mash111_sequence: %s %0d %0d", label, outputs[13:9], $signed(outputs[8:0]));
    endtask

    initial begin
        if (!$value$plusargs("steps=%d", steps)) steps = 0;
        if (!$value$plusargs("count=%d", count)) count = 0;

        // reset, and the wrapper's own steps while it is held
        #0.5 controls[1] = 1'b0;
        #(0.002 * steps + 5.0);

        // release, then one step every 10 ns
        controls[1:0] = 2'b11;
        #5 show("start");
        for (int step = 0; step < count; step++) begin
            #2 controls[2] = 1'b1;
            #3 controls[2] = 1'b0;
            #5 show($sformatf("step %0d", step));
        end
        $finish;
    end

endmodule
