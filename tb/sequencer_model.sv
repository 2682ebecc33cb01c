// =============================================================================
// sequencer_model.sv  Rule checker and settled table of the sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer_model #(
    parameter int WL_CYCLES     = 8,
    parameter int DEAD_CYCLES   = 4,
    parameter int RAIL_CYCLES   = 16,
    parameter int CHANGE_CYCLES = 125,   // one mode-change time, 2.5 us at 50 MHz
    parameter int RESET_CYCLES  = 125
) (
    input logic       clk,
    input logic       rst_n,
    input logic [1:0] mode,
    input logic       strobe,
    input logic       en_pos,
    input logic       en_neg,
    input logic       park_pos,
    input logic       park_neg,
    input logic       sel_top_vpp,
    input logic       sel_top_vrd,
    input logic       sel_top_gnd,
    input logic       sel_iso_vpp,
    input logic       sel_bot_vnn,
    input logic       sel_bot_gnd,
    input logic       sel_iso_vnn,
    input logic       ready
);

    // -------------------------------------------------------------------------
    // Settled table
    // -------------------------------------------------------------------------

    // State bits, in port order:
    //   10 en_pos  9 en_neg  8 park_pos  7 park_neg
    //    6 top_vpp 5 top_vrd 4 top_gnd   3 iso_vpp  2 bot_vnn  1 bot_gnd  0 iso_vnn
    localparam logic [10:0] IDLE_STATE  = 11'b00_01_001_1_0_1_0;
    localparam logic [10:0] WRITE_STATE = 11'b10_01_100_1_0_1_0;
    localparam logic [10:0] READ_STATE  = 11'b10_01_010_1_0_1_0;
    localparam logic [10:0] ERASE_STATE = 11'b01_10_001_0_1_0_1;

    localparam logic [6:0] TOP_RAIL = 7'b111_0_0_0_0;
    localparam logic [6:0] ISO_RAIL = 7'b000_1_0_0_1;
    localparam logic [6:0] BOT_RAIL = 7'b000_0_1_1_0;

    localparam int ISO_VPP = 3, BOT_VNN = 2, BOT_GND = 1, ISO_VNN = 0;

    function automatic logic [10:0] settled_state(input logic [1:0] m);
        case (m)
            2'b00:   return IDLE_STATE;
            2'b01:   return WRITE_STATE;
            2'b10:   return READ_STATE;
            default: return ERASE_STATE;
        endcase
    endfunction

    function automatic int state_mode(input logic [10:0] s);
        if (s === IDLE_STATE)  return 0;
        if (s === WRITE_STATE) return 1;
        if (s === READ_STATE)  return 2;
        if (s === ERASE_STATE) return 3;
        return -1;
    endfunction

    function automatic string mode_name(input int m);
        case (m)
            0:       return "idle";
            1:       return "write";
            2:       return "read";
            3:       return "erase";
            default: return "none";
        endcase
    endfunction

    // Icarus miscounts $countones of an expression, so the bit trick is used.
    function automatic logic several(input logic [6:0] v);
        return (v & (v - 7'd1)) != 7'd0;
    endfunction

    function automatic logic [6:0] rail_of(input int i);
        if (TOP_RAIL[i]) return TOP_RAIL;
        if (ISO_RAIL[i]) return ISO_RAIL;
        return BOT_RAIL;
    endfunction

    // -------------------------------------------------------------------------
    // Failure kinds
    // -------------------------------------------------------------------------

    localparam int UNKNOWN_OUTPUT   = 0;
    localparam int TABLE_MISMATCH   = 1;
    localparam int ENABLE_NOT_READY = 2;
    localparam int RISE_STROBE_HIGH = 3;
    localparam int EARLY_MOVE       = 4;
    localparam int RAIL_OVERLAP     = 5;
    localparam int DEAD_TIME        = 6;
    localparam int PARK_POS_LIVE    = 7;
    localparam int PARK_NEG_LIVE    = 8;
    localparam int PARK_HANDOVER    = 9;
    localparam int RAIL_ORDER       = 10;
    localparam int RESET_OUTPUTS    = 11;
    localparam int RESET_WALK       = 12;
    localparam int REQUEST_LOST     = 13;
    localparam int READY_DROPPED    = 14;
    localparam int COVERAGE_HOLE    = 15;
    localparam int KINDS            = 16;

    function automatic string kind_name(input int k);
        case (k)
            UNKNOWN_OUTPUT:   return "unknown_output";
            TABLE_MISMATCH:   return "table_mismatch";
            ENABLE_NOT_READY: return "enable_not_ready";
            RISE_STROBE_HIGH: return "rise_strobe_high";
            EARLY_MOVE:       return "early_move";
            RAIL_OVERLAP:     return "rail_overlap";
            DEAD_TIME:        return "dead_time";
            PARK_POS_LIVE:    return "park_pos_live";
            PARK_NEG_LIVE:    return "park_neg_live";
            PARK_HANDOVER:    return "park_handover";
            RAIL_ORDER:       return "rail_order";
            RESET_OUTPUTS:    return "reset_outputs";
            RESET_WALK:       return "reset_walk";
            REQUEST_LOST:     return "request_lost";
            READY_DROPPED:    return "ready_dropped";
            default:          return "coverage_hole";
        endcase
    endfunction

    int failures [KINDS];
    int cycle = 0;

    initial foreach (failures[k]) failures[k] = 0;

    // The first case of each kind is printed with its context.
    task automatic fail(input int kind, input string detail);
        if (failures[kind] == 0)
            $display("first %-16s cycle %0d (%0d ns): %s", kind_name(kind), cycle,
                     $time, detail);
        failures[kind]++;
    endtask

    // -------------------------------------------------------------------------
    // Synchroniser copies and history
    // -------------------------------------------------------------------------

    logic [1:0]  mode_meta, mode_sync, sync_prev, mode_prev;
    logic        strobe_meta, strobe_sync, strobe_sync_prev;
    logic        rst_prev, ready_prev;
    logic [10:0] state_prev;
    logic        armed      = 1'b0;
    logic        reset_seen = 1'b0;

    int zero_run [7];
    int top_gnd_run, iso_vpp_run, iso_vnn_run, bot_gnd_run;
    int enables_low_run, reset_low_run, since_release, quiet_run;
    logic release_watch, release_idle, request_flagged;

    int         last_request_cycle;
    logic [1:0] last_request_from, last_request_to;

    // Coverage
    int pairs [4][4];
    int reset_in_mode [4];
    int reset_mid_change, reset_strobe_high, reset_strobe_low, requests_in_change;
    int last_settled = -1;

    initial begin
        foreach (zero_run[i]) zero_run[i] = 0;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                pairs[i][j] = 0;
        foreach (reset_in_mode[i]) reset_in_mode[i] = 0;
        {top_gnd_run, iso_vpp_run, iso_vnn_run, bot_gnd_run} = '0;
        {enables_low_run, reset_low_run, since_release, quiet_run} = '0;
        {reset_mid_change, reset_strobe_high, reset_strobe_low, requests_in_change} = '0;
        release_watch      = 1'b0;
        release_idle       = 1'b0;
        request_flagged    = 1'b0;
        last_request_cycle = 0;
        last_request_from  = 2'b00;
        last_request_to    = 2'b00;
    end

    function automatic string context_text(input logic [10:0] state);
        return $sformatf("mode_sync %s, mode %s to %s at cycle %0d, rst_n %b, released for %0d cycles, strobe_sync %b, ready %b, state %b",
                         mode_name(int'(sync_prev)), mode_name(int'(last_request_from)),
                         mode_name(int'(last_request_to)), last_request_cycle, rst_n,
                         since_release, strobe_sync_prev, ready, state);
    endfunction

    // -------------------------------------------------------------------------
    // Asynchronous reset
    // -------------------------------------------------------------------------

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        if (armed) begin
            if (ready_prev === 1'b1 && state_mode(state_prev) >= 0)
                reset_in_mode[state_mode(state_prev)]++;
            else if (since_release > 1)
                reset_mid_change++;
            if (strobe === 1'b1) reset_strobe_high++;
            else                 reset_strobe_low++;

            #1;
            if ({en_pos, en_neg, park_pos, park_neg, ready} !== 5'b0)
                fail(RESET_OUTPUTS, $sformatf("1 ns after rst_n fell: en %b%b park %b%b ready %b",
                                              en_pos, en_neg, park_pos, park_neg, ready));
        end
    end

    // -------------------------------------------------------------------------
    // Cycle checks
    // -------------------------------------------------------------------------

    // Each check compares the values just before this edge with those before
    // the previous edge. The outputs set at the previous edge were computed
    // from mode_sync and strobe_sync as they stood before that edge, so those
    // are kept as sync_prev and strobe_sync_prev.
    always @(posedge clk) begin : sample
        logic [10:0] state;
        logic [6:0]  select, select_prev, rose, rail;
        logic        known, moved, top_gnd, iso_vpp, iso_vnn, bot_gnd;
        int          ready_mode, shown_mode;

        cycle++;
        state  = {en_pos, en_neg, park_pos, park_neg, sel_top_vpp, sel_top_vrd,
                  sel_top_gnd, sel_iso_vpp, sel_bot_vnn, sel_bot_gnd, sel_iso_vnn};
        // Icarus gets $isunknown of a concatenation wrong, so a reduction is used
        known  = (^{state, ready}) !== 1'bx;
        select = state[6:0];
        select_prev = state_prev[6:0];

        top_gnd = select[6:4] === 3'b001;
        iso_vpp = select[ISO_VPP] === 1'b1 && select[ISO_VNN] === 1'b0;
        iso_vnn = select[ISO_VNN] === 1'b1 && select[ISO_VPP] === 1'b0;
        bot_gnd = select[BOT_GND] === 1'b1 && select[BOT_VNN] === 1'b0;

        if (!armed && known && rst_n === 1'b1 && rst_prev === 1'b1)
            armed = 1'b1;

        if (armed && mode !== mode_prev) begin
            if (ready !== 1'b1 && rst_n === 1'b1) requests_in_change++;
            last_request_from  = mode_prev;
            last_request_to    = mode;
            last_request_cycle = cycle;
        end

        if (armed && !known) begin
            fail(UNKNOWN_OUTPUT, context_text(state));
        end else if (armed) begin
            rose  = select & ~select_prev;
            moved = (state[8:0] !== state_prev[8:0]);

            // Settled table and enables
            if (ready && state !== settled_state(sync_prev))
                fail(TABLE_MISMATCH, $sformatf("ready with %s state for requested %s; %s",
                                               mode_name(state_mode(state)),
                                               mode_name(int'(sync_prev)), context_text(state)));
            if ((en_pos || en_neg) && !ready)
                fail(ENABLE_NOT_READY, context_text(state));
            if (((ready && !ready_prev) || (en_pos && !state_prev[10]) || (en_neg && !state_prev[9]))
                && strobe_sync_prev)
                fail(RISE_STROBE_HIGH, context_text(state));

            // Enables drop first and WL reaches HVGND before anything moves.
            // Parks that fall with an asynchronous reset are exempt.
            if (moved && (ready_prev || enables_low_run < WL_CYCLES)) begin
                if (!(reset_seen && state[8:7] == 2'b00 && state[6:0] === state_prev[6:0]))
                    fail(EARLY_MOVE, $sformatf("enables low %0d cycles, ready %b; %s",
                                               enables_low_run, ready_prev, context_text(state)));
            end

            // Break before make
            if (several(select & TOP_RAIL) || several(select & ISO_RAIL) ||
                several(select & BOT_RAIL))
                fail(RAIL_OVERLAP, context_text(state));
            for (int i = 0; i < 7; i++) begin
                if (rose[i]) begin
                    rail = rail_of(i);
                    for (int j = 0; j < 7; j++)
                        if (j != i && rail[j] && zero_run[j] < DEAD_CYCLES)
                            fail(DEAD_TIME, $sformatf("select %0d rose %0d cycles after select %0d opened; %s",
                                                      i, zero_run[j], j, context_text(state)));
                end
            end

            // A shifter is parked only under its own rail at HVGND
            if (park_pos && (!top_gnd || (!state_prev[8] && top_gnd_run < RAIL_CYCLES)))
                fail(PARK_POS_LIVE, $sformatf("VTOP at HVGND for %0d cycles; %s",
                                              top_gnd_run, context_text(state)));
            if (park_neg && (!bot_gnd || (!state_prev[7] && bot_gnd_run < RAIL_CYCLES)))
                fail(PARK_NEG_LIVE, $sformatf("VBOT at HVGND for %0d cycles; %s",
                                              bot_gnd_run, context_text(state)));
            if ((park_pos && park_neg) || (park_pos && !state_prev[8] && state_prev[7]) ||
                (park_neg && !state_prev[7] && state_prev[8]))
                fail(PARK_HANDOVER, context_text(state));

            // Rail order: VTOP moves only with VBOT at HVGND and VISO at VPP,
            // VISO only with VTOP and VBOT at HVGND, VBOT only with VTOP at
            // HVGND, and VBOT to VNN only with VISO at VNN.
            if (rose & TOP_RAIL) begin
                if (bot_gnd_run < RAIL_CYCLES || iso_vpp_run < RAIL_CYCLES)
                    fail(RAIL_ORDER, $sformatf("VTOP moved; %s", context_text(state)));
            end
            if (rose & ISO_RAIL) begin
                if (top_gnd_run < RAIL_CYCLES || bot_gnd_run < RAIL_CYCLES)
                    fail(RAIL_ORDER, $sformatf("VISO moved; %s", context_text(state)));
            end
            if (rose & BOT_RAIL) begin
                if (top_gnd_run < RAIL_CYCLES || (rose[BOT_VNN] && iso_vnn_run < RAIL_CYCLES))
                    fail(RAIL_ORDER, $sformatf("VBOT moved; %s", context_text(state)));
            end

            // Reset
            if (rst_n !== 1'b1 && {en_pos, en_neg, park_pos, park_neg, ready} !== 5'b0)
                fail(RESET_OUTPUTS, context_text(state));
            if (reset_low_run >= RESET_CYCLES && select !== IDLE_STATE[6:0])
                fail(RESET_WALK, $sformatf("selects not at idle after %0d cycles of reset; %s",
                                           reset_low_run, context_text(state)));

            // A long reset ends in idle with ready, when idle is requested
            if (release_watch) begin
                release_idle = release_idle && sync_prev == 2'b00 && !strobe_sync_prev;
                if (since_release == 3) begin
                    if (release_idle && !ready)
                        fail(RESET_WALK, $sformatf("not ready in idle after release; %s",
                                                   context_text(state)));
                    release_watch = 1'b0;
                end
            end

            // Ready falls only on a new request or a reset
            shown_mode = state_mode(state_prev);
            if (ready_prev && !ready && rst_n && rst_prev && !reset_seen &&
                int'(sync_prev) == shown_mode)
                fail(READY_DROPPED, context_text(state));

            // A request held with strobe low is served within two changes
            if (quiet_run > 2 * CHANGE_CYCLES && !ready && !request_flagged) begin
                fail(REQUEST_LOST, $sformatf("no ready %0d cycles after the last input event; %s",
                                             quiet_run, context_text(state)));
                request_flagged = 1'b1;
            end

            // Coverage of settled pairs
            if (ready && !ready_prev) begin
                ready_mode = int'(sync_prev);
                if (last_settled >= 0 && last_settled != ready_mode)
                    pairs[last_settled][ready_mode]++;
                last_settled = ready_mode;
            end
        end

        // Run counters
        for (int i = 0; i < 7; i++)
            zero_run[i] = select[i] === 1'b0 ? zero_run[i] + 1 : 0;
        top_gnd_run     = top_gnd ? top_gnd_run + 1 : 0;
        iso_vpp_run     = iso_vpp ? iso_vpp_run + 1 : 0;
        iso_vnn_run     = iso_vnn ? iso_vnn_run + 1 : 0;
        bot_gnd_run     = bot_gnd ? bot_gnd_run + 1 : 0;
        enables_low_run = (en_pos === 1'b0 && en_neg === 1'b0) ? enables_low_run + 1 : 0;

        if (rst_n !== 1'b1) begin
            reset_low_run = reset_low_run + 1;
            since_release = 0;
            last_settled  = -1;
        end else begin
            if (since_release == 0) begin
                release_watch = reset_low_run >= RESET_CYCLES;
                release_idle  = 1'b1;
            end
            reset_low_run = 0;
            since_release = since_release + 1;
        end

        if (rst_n === 1'b1 && strobe === 1'b0 && mode === mode_prev && rst_prev === 1'b1) begin
            quiet_run = quiet_run + 1;
        end else begin
            quiet_run       = 0;
            request_flagged = 1'b0;
        end

        // Previous values and synchroniser copies
        state_prev       = state;
        ready_prev       = ready;
        rst_prev         = rst_n;
        mode_prev        = mode;
        sync_prev        = mode_sync;
        strobe_sync_prev = strobe_sync;
        mode_sync        = mode_meta;
        mode_meta        = mode;
        strobe_sync      = strobe_meta;
        strobe_meta      = strobe;
        reset_seen       = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------

    task automatic report(input int same_requests);
        int total, empty;

        empty = 0;
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++)
                if (i != j && pairs[i][j] == 0) begin
                    $display("coverage hole: %s to %s", mode_name(i), mode_name(j));
                    empty++;
                end
        foreach (reset_in_mode[i])
            if (reset_in_mode[i] == 0) begin
                $display("coverage hole: reset in %s", mode_name(i));
                empty++;
            end
        if (reset_mid_change == 0)  begin $display("coverage hole: reset mid-change"); empty++; end
        if (reset_strobe_high == 0) begin $display("coverage hole: reset with strobe high"); empty++; end
        if (reset_strobe_low == 0)  begin $display("coverage hole: reset with strobe low"); empty++; end
        if (requests_in_change == 0) begin $display("coverage hole: request during a change"); empty++; end
        if (same_requests == 0)     begin $display("coverage hole: same mode requested again"); empty++; end
        failures[COVERAGE_HOLE] = empty;

        for (int i = 0; i < 4; i++)
            $display("changes  from %-5s  to idle %4d  write %4d  read %4d  erase %4d",
                     mode_name(i), pairs[i][0], pairs[i][1], pairs[i][2], pairs[i][3]);
        $display("resets   idle %0d, write %0d, read %0d, erase %0d, mid-change %0d, strobe high %0d, strobe low %0d",
                 reset_in_mode[0], reset_in_mode[1], reset_in_mode[2], reset_in_mode[3],
                 reset_mid_change, reset_strobe_high, reset_strobe_low);
        $display("requests during a change %0d, same mode again %0d, cycles %0d",
                 requests_in_change, same_requests, cycle);

        total = 0;
        for (int k = 0; k < KINDS; k++) begin
            $display("check    %-16s %0d", kind_name(k), failures[k]);
            total += failures[k];
        end
        $display("failures = %0d", total);
    endtask

endmodule
