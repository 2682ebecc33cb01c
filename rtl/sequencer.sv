// =============================================================================
// sequencer.sv  Mode sequencer of the word-line driver bank
// =============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int unsigned WL_CYCLES     = 8,   // enable drop to WL at HVGND
    parameter int unsigned DEAD_CYCLES   = 4,   // switch open to next switch closed
    parameter int unsigned RAIL_CYCLES   = 16,  // switch closed to rail settled
    parameter int unsigned SHIFT_CYCLES  = 4    // park or unpark to shifter settled
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       strobe,
    output logic       en_pos,
    output logic       en_neg,
    output logic       park_pos,
    output logic       park_neg,
    output logic       sel_top_vpp,
    output logic       sel_top_vrd,
    output logic       sel_top_gnd,
    output logic       sel_iso_vpp,
    output logic       sel_bot_vnn,
    output logic       sel_bot_gnd,
    output logic       sel_iso_vnn,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Modes and steps
    // -------------------------------------------------------------------------

    localparam logic [1:0] IDLE  = 2'b00;
    localparam logic [1:0] WRITE = 2'b01;
    localparam logic [1:0] READ  = 2'b10;
    localparam logic [1:0] ERASE = 2'b11;

    typedef enum logic [3:0] {
        SETTLED,
        DROP,          // enable low, WL to HVGND
        TOP_OPEN,      // VTOP switches open
        TOP_CLOSE,     // VTOP switch of the new rail closed
        NEG_UNPARK,    // QN to stop
        POS_UNPARK,    // QP to stop
        ISO_OPEN,
        ISO_CLOSE,
        BOT_OPEN,
        BOT_CLOSE,
        POS_PARK,
        NEG_PARK,
        ENABLE         // wait for strobe low, then enable
    } step_t;

    localparam int unsigned TIMER_BITS = 8;

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] mode_meta, mode_sync;
    logic       strobe_meta, strobe_sync;

    always_ff @(posedge clk) begin
        mode_meta   <= mode;
        mode_sync   <= mode_meta;
        strobe_meta <= strobe;
        strobe_sync <= strobe_meta;
    end

    // -------------------------------------------------------------------------
    // Step register
    // -------------------------------------------------------------------------

    step_t                  step;
    logic [1:0]             current, target;
    logic [TIMER_BITS-1:0]  timer;
    logic                   walking;

    // Rail targets of a mode
    function automatic logic top_from_vpp(input logic [1:0] m);
        return m == WRITE;
    endfunction

    function automatic logic top_from_vrd(input logic [1:0] m);
        return m == READ;
    endfunction

    // Next step of a change from current to target. From erase the negative
    // domain is taken down first; into erase VTOP must reach HVGND first.
    //
    // QN is parked last on the way out of erase. The park step lifts every
    // row's floating node y (MPE drain) by a few hundred millivolts, and a
    // VTOP that then dips while its switches change over would leave y
    // forward-biased into the VTOP n-well. QN stays at stop, which holds y
    // at HVGND, until VTOP has reached its new rail.
    function automatic step_t next_step(input step_t s, input logic from_erase,
                                        input logic to_erase);
        if (from_erase) begin
            case (s)
                DROP:       return POS_UNPARK;
                POS_UNPARK: return BOT_OPEN;
                BOT_OPEN:   return BOT_CLOSE;
                BOT_CLOSE:  return ISO_OPEN;
                ISO_OPEN:   return ISO_CLOSE;
                ISO_CLOSE:  return TOP_OPEN;
                TOP_OPEN:   return TOP_CLOSE;
                TOP_CLOSE:  return NEG_PARK;
                default:    return ENABLE;
            endcase
        end else if (to_erase) begin
            case (s)
                DROP:       return TOP_OPEN;
                TOP_OPEN:   return TOP_CLOSE;
                TOP_CLOSE:  return NEG_UNPARK;
                NEG_UNPARK: return ISO_OPEN;
                ISO_OPEN:   return ISO_CLOSE;
                ISO_CLOSE:  return BOT_OPEN;
                BOT_OPEN:   return BOT_CLOSE;
                BOT_CLOSE:  return POS_PARK;
                default:    return ENABLE;
            endcase
        end else begin
            case (s)
                DROP:       return TOP_OPEN;
                TOP_OPEN:   return TOP_CLOSE;
                default:    return ENABLE;
            endcase
        end
    endfunction

    function automatic logic [TIMER_BITS-1:0] step_cycles(input step_t s);
        case (s)
            DROP:                              return TIMER_BITS'(WL_CYCLES);
            TOP_OPEN, ISO_OPEN, BOT_OPEN:      return TIMER_BITS'(DEAD_CYCLES);
            TOP_CLOSE, ISO_CLOSE, BOT_CLOSE:   return TIMER_BITS'(RAIL_CYCLES);
            default:                           return TIMER_BITS'(SHIFT_CYCLES);
        endcase
    endfunction

    // The reset walk is the change from erase to idle, entered from any step.
    wire from_erase = walking || current == ERASE;
    wire to_erase   = !walking && target == ERASE;

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // Enables, parks and ready fall at once on reset: both shifters at stop is
    // safe in every rail state. The rail selects only ever move through the
    // clocked steps, so a reset never breaks break-before-make.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_pos   <= 1'b0;
            en_neg   <= 1'b0;
            park_pos <= 1'b0;
            park_neg <= 1'b0;
            ready    <= 1'b0;
        end else begin
            case (step)
                SETTLED: begin
                    if (mode_sync != current) begin
                        en_pos <= 1'b0;
                        en_neg <= 1'b0;
                        ready  <= 1'b0;
                    end
                end
                POS_UNPARK: park_pos <= 1'b0;
                NEG_UNPARK: park_neg <= 1'b0;
                POS_PARK:   park_pos <= 1'b1;
                NEG_PARK:   park_neg <= 1'b1;
                ENABLE: begin
                    if (timer == 0 && walking)
                        park_neg <= 1'b1;
                    if (timer == 0 && mode_sync == target && !strobe_sync) begin
                        en_pos <= target == WRITE || target == READ;
                        en_neg <= target == ERASE;
                        ready  <= 1'b1;
                    end
                end
                default: ;
            endcase
        end
    end

    // A reset is held until the walk has started, so a pulse that spans no
    // clock edge still walks the rails to idle instead of leaving the
    // enables and ready low with no change under way.
    logic reset_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_seen <= 1'b1;
        else if (walking)
            reset_seen <= 1'b0;
    end

    // Step, timer and rail selects. An unknown walking flag takes the else
    // branch below, so a reset also starts the walk from power-up values.
    logic start_walk;

    always_comb begin
        start_walk = 1'b1;
        if (walking)
            start_walk = 1'b0;
        else if (rst_n && !reset_seen)
            start_walk = 1'b0;
    end

    wire want_vpp = top_from_vpp(target) && !walking;
    wire want_vrd = top_from_vrd(target) && !walking;
    wire want_gnd = !(want_vpp || want_vrd);

    always_ff @(posedge clk) begin
        if (start_walk) begin
            walking <= 1'b1;
            step    <= DROP;
            timer   <= TIMER_BITS'(SHIFT_CYCLES);
            target  <= IDLE;
        end else if (step != SETTLED && timer != 0) begin
            timer <= timer - 1'b1;
        end else begin
            case (step)
                SETTLED: begin
                    if (mode_sync != current) begin
                        target <= mode_sync;
                        step   <= DROP;
                        timer  <= TIMER_BITS'(WL_CYCLES);
                    end
                end
                ENABLE: begin
                    // The walk ends here like a change to idle, once rst_n is
                    // released, so ready is only raised for the requested mode.
                    if (walking && !rst_n) begin
                    end else if (mode_sync != target) begin
                        // The request moved during the change: go on to it
                        // without enabling the mode that is no longer asked for.
                        walking <= 1'b0;
                        current <= target;
                        target  <= mode_sync;
                        step    <= DROP;
                        timer   <= TIMER_BITS'(WL_CYCLES);
                    end else if (!strobe_sync) begin
                        walking <= 1'b0;
                        current <= target;
                        step    <= SETTLED;
                    end
                end
                default: begin
                    step  <= next_step(step, from_erase, to_erase);
                    timer <= step_cycles(next_step(step, from_erase, to_erase));
                end
            endcase
        end

        // Open only what the new rail does not use, then close its switch
        case (step)
            TOP_OPEN: begin
                sel_top_vpp <= sel_top_vpp & want_vpp;
                sel_top_vrd <= sel_top_vrd & want_vrd;
                sel_top_gnd <= sel_top_gnd & want_gnd;
            end
            TOP_CLOSE: begin
                sel_top_vpp <= want_vpp;
                sel_top_vrd <= want_vrd;
                sel_top_gnd <= want_gnd;
            end
            ISO_OPEN: begin
                sel_iso_vpp <= sel_iso_vpp & !to_erase;
                sel_iso_vnn <= sel_iso_vnn & to_erase;
            end
            ISO_CLOSE: begin
                sel_iso_vpp <= !to_erase;
                sel_iso_vnn <= to_erase;
            end
            BOT_OPEN: begin
                sel_bot_vnn <= sel_bot_vnn & to_erase;
                sel_bot_gnd <= sel_bot_gnd & !to_erase;
            end
            BOT_CLOSE: begin
                sel_bot_vnn <= to_erase;
                sel_bot_gnd <= !to_erase;
            end
            default: ;
        endcase
    end

endmodule
