// =============================================================================
// sequencer_reset_tb.sv  Unknown outputs of the sequencer after reset
// =============================================================================

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int RESET_CYCLES = 125;   // 2.5 us at 50 MHz
    localparam int AFTER_CYCLES = 5;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       strobe = 1'b0;
    logic [1:0] mode   = 2'b00;

    logic en_pos, en_neg, park_pos, park_neg;
    logic sel_top_vpp, sel_top_vrd, sel_top_gnd, sel_iso_vpp;
    logic sel_bot_vnn, sel_bot_gnd, sel_iso_vnn, ready;

    sequencer dut (.*);

    // 50 MHz
    always #10 clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown count
    // -------------------------------------------------------------------------

    function automatic int unknowns(input logic [11:0] outputs);
        int count = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    function automatic logic [11:0] outputs_now();
        return {en_pos, en_neg, park_pos, park_neg, sel_top_vpp, sel_top_vrd, sel_top_gnd,
                sel_iso_vpp, sel_bot_vnn, sel_bot_gnd, sel_iso_vnn, ready};
    endfunction

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Every register starts unknown. The samples are taken half a period
    // after a rising edge, away from the output updates.
    initial begin : run
        int during, after;

        repeat (RESET_CYCLES) @(posedge clk);
        #10;
        during = unknowns(outputs_now());
        $display("after reset    outputs %b", outputs_now());

        rst_n = 1'b1;
        repeat (AFTER_CYCLES) @(posedge clk);
        #10;
        after = unknowns(outputs_now());
        $display("after release  outputs %b", outputs_now());

        $display("reset_unknowns = %0d", during + after);
        $finish;
    end

endmodule
