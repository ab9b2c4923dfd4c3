// -----------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs of pll_ctrl after reset, Icarus
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       clk_div;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic [4:0] band, ndiv;
    logic [8:0] qerr;
    logic       vco_en, div_en, cp_en, park, lock;

    localparam int LOCK_LIMIT   = 15000;
    localparam int SEARCH_DELAY = 900;

    always #5 clk_ref = ~clk_ref;

    pll_ctrl dut (.*);
    plant    u_plant (.*);

    // =========================================================================
    // Bus
    // =========================================================================
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
        reg_addr  = 4'd8;
        @(negedge clk_ref);
    endtask

    task automatic start_channel_19();
        write(4'd1, 8'd24);
        write(4'd2, 8'h66);
        write(4'd3, 8'h66);
        write(4'd4, 8'h66);
        write(4'd5, 8'd1);
        write(4'd0, 8'h01);
    endtask

    // =========================================================================
    // Unknown outputs
    // =========================================================================
    // Every register address is read, so reg_rdata counts once per address.
    // The read port is registered, so each address is held over a rising edge.
    task automatic count_unknowns(input string point, output int unknowns);
        string names;
        unknowns = 0;
        names    = "";
        for (int address = 0; address < 16; address++) begin
            @(negedge clk_ref);
            reg_addr = 4'(address);
            @(posedge clk_ref);
            #1;
            if ($isunknown(reg_rdata)) begin
                unknowns++;
                names = {names, $sformatf(" reg_rdata@%0d", address)};
            end
        end
        reg_addr = 4'd8;
        if ($isunknown(band))   begin unknowns++; names = {names, " band"};   end
        if ($isunknown(ndiv))   begin unknowns++; names = {names, " ndiv"};   end
        if ($isunknown(qerr))   begin unknowns++; names = {names, " qerr"};   end
        if ($isunknown(vco_en)) begin unknowns++; names = {names, " vco_en"}; end
        if ($isunknown(div_en)) begin unknowns++; names = {names, " div_en"}; end
        if ($isunknown(cp_en))  begin unknowns++; names = {names, " cp_en"};  end
        if ($isunknown(park))   begin unknowns++; names = {names, " park"};   end
        if ($isunknown(lock))   begin unknowns++; names = {names, " lock"};   end
        if (unknowns > 0)
            $display("%s: unknown%s", point, names);
    endtask

    // Reset asserted between clock edges, checked while held and after release
    task automatic reset_at(input string point);
        int held, released;
        #3.3;
        rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        count_unknowns({point, " held"}, held);
        #2.1;
        rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        count_unknowns({point, " released"}, released);
        $display("RESET %s unknowns = %0d", point, held + released);
    endtask

    // =========================================================================
    // Points
    // =========================================================================
    initial begin
        int waited;

        // power-up: every flop starts unknown and reset is low from time zero
        reg_addr  = 4'd8;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        rst_n     = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1;
        begin
            int held, released;
            count_unknowns("power_up held", held);
            rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);
            #1;
            count_unknowns("power_up released", released);
            $display("RESET power_up unknowns = %0d", held + released);
        end

        // in the middle of a band search
        start_channel_19();
        waited = 0;
        while (!reg_rdata[4] && waited < LOCK_LIMIT) begin
            @(posedge clk_ref);
            waited++;
        end
        if (!reg_rdata[4])
            $fatal(1, "reset_tb: no band search within %0d cycles", LOCK_LIMIT);
        repeat (SEARCH_DELAY) @(posedge clk_ref);
        if (!reg_rdata[4])
            $fatal(1, "reset_tb: band search ended before the reset");
        reset_at("search");

        // in lock
        start_channel_19();
        waited = 0;
        while (!lock && waited < LOCK_LIMIT) begin
            @(posedge clk_ref);
            waited++;
        end
        if (!lock)
            $fatal(1, "reset_tb: no lock within %0d cycles", LOCK_LIMIT);
        reset_at("lock");

        $finish;
    end

endmodule
