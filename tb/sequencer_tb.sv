// =============================================================================
// sequencer_tb.sv  Random self-checking testbench of the sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int CYCLES       = 300000;
    localparam int RESET_CYCLES = 125;   // 2.5 us at 50 MHz

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       strobe = 1'b0;
    logic [1:0] mode   = 2'b00;
    logic       running = 1'b0;

    logic en_pos, en_neg, park_pos, park_neg;
    logic sel_top_vpp, sel_top_vrd, sel_top_gnd, sel_iso_vpp;
    logic sel_bot_vnn, sel_bot_gnd, sel_iso_vnn, ready;

    // -------------------------------------------------------------------------
    // Design and checker
    // -------------------------------------------------------------------------

    sequencer dut (.*);

    sequencer_model #(.RESET_CYCLES(RESET_CYCLES)) model (.*);

    // 50 MHz
    always #10 clk = ~clk;

    // -------------------------------------------------------------------------
    // Random draws
    // -------------------------------------------------------------------------

    localparam int SEED = 1103;

    // Each process draws from its own stream, so that a change to one does
    // not shift the others.
    integer mode_seed   = SEED;
    integer strobe_seed = SEED + 1000;
    integer reset_seed  = SEED + 2000;
    int     same_requests = 0;

    task automatic draw(inout integer seed, input int low, input int high, output int value);
        value = low + int'($unsigned($random(seed)) % (high - low + 1));
    endtask

    // Inputs move between clock edges, never on one
    task automatic off_edge(inout integer seed);
        int offset;
        @(posedge clk);
        draw(seed, 1, 18, offset);
        #(offset);
    endtask

    // -------------------------------------------------------------------------
    // Mode requests
    // -------------------------------------------------------------------------

    initial begin : requests
        int choice, gap, next_mode;
        @(posedge running);
        forever begin
            draw(mode_seed, 0, 99, choice);
            if (choice < 30)      draw(mode_seed, 1, 20, gap);
            else if (choice < 70) draw(mode_seed, 20, 150, gap);
            else                  draw(mode_seed, 150, 500, gap);
            repeat (gap - 1) @(posedge clk);
            off_edge(mode_seed);
            draw(mode_seed, 0, 3, next_mode);
            if (next_mode == mode) same_requests++;
            mode = next_mode[1:0];
        end
    end

    // -------------------------------------------------------------------------
    // Strobe
    // -------------------------------------------------------------------------

    // The strobe is raised only while ready is high, and may stay high across
    // a new request or a reset.
    initial begin : strobes
        int choice, gap, hold;
        @(posedge running);
        forever begin
            draw(strobe_seed, 1, 60, gap);
            repeat (gap - 1) @(posedge clk);
            off_edge(strobe_seed);
            if (ready === 1'b1) begin
                strobe = 1'b1;
                draw(strobe_seed, 0, 99, choice);
                if (choice < 70)      draw(strobe_seed, 1, 30, hold);
                else if (choice < 95) draw(strobe_seed, 30, 150, hold);
                else                  draw(strobe_seed, 150, 400, hold);
                repeat (hold - 1) @(posedge clk);
                off_edge(strobe_seed);
                strobe = 1'b0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    // Most resets last one mode-change time or more; the rest are shorter.
    initial begin : resets
        int gap, choice, hold;
        @(posedge running);
        forever begin
            draw(reset_seed, 800, 4000, gap);
            repeat (gap - 1) @(posedge clk);
            off_edge(reset_seed);
            rst_n = 1'b0;
            draw(reset_seed, 0, 99, choice);
            if (choice < 75) draw(reset_seed, RESET_CYCLES, 2 * RESET_CYCLES, hold);
            else             draw(reset_seed, 1, RESET_CYCLES - 1, hold);
            repeat (hold - 1) @(posedge clk);
            off_edge(reset_seed);
            rst_n = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin : run
        repeat (RESET_CYCLES + 5) @(posedge clk);
        #5 rst_n = 1'b1;
        running = 1'b1;
        repeat (CYCLES) @(posedge clk);
        model.report(same_requests);
        $finish;
    end

endmodule
