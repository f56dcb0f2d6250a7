// -----------------------------------------------------------------------------
// mundcc_control.sv   calibration counter, lock detector and sequencer
// -----------------------------------------------------------------------------

module mundcc_control (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       up,
    input  logic [7:0] code_init,
    input  logic       analog_only,
    input  logic       hold,
    output logic [7:0] code,
    output logic       cp_en,
    output logic       cp_boost,
    output logic       dump,
    output logic       ana_sel,
    output logic       strobe,
    output logic       div_en,
    output logic       frozen
);

    // ---------------------------------------------------------------------
    // States and window lengths
    // ---------------------------------------------------------------------

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        ANALOG = 3'd1,
        COARSE = 3'd2,
        FINE   = 3'd3,
        FROZEN = 3'd4
    } state_t;

    localparam logic [3:0] ANALOG_LAST = 4'd7;    // 8 logic cycles
    localparam logic [3:0] COARSE_LAST = 4'd3;    // 16 input cycles a window
    localparam logic [3:0] FINE_LAST   = 4'd15;   // 64 input cycles a window

    // ---------------------------------------------------------------------
    // Reset synchronizer
    // ---------------------------------------------------------------------

    // reset_done clears the state register and also steers the next-state
    // logic. It is released on a clock edge, and while it is asserted every
    // other register loads its reset value, so its asynchronous assertion
    // cannot upset them.
    /* verilator lint_off SYNCASYNCNET */
    logic reset_meta;
    logic reset_done;
    /* verilator lint_on SYNCASYNCNET */
    logic in_reset;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_done <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_done <= reset_meta;
        end
    end

    assign in_reset = !reset_done;

    // ---------------------------------------------------------------------
    // Decision capture
    // ---------------------------------------------------------------------

    // up is taken at the falling edge in the dump after a window, a full
    // logic cycle after the strobe, and the counter acts on it half a logic
    // cycle later, at the end of that dump. The flip-flops that take it sit
    // in mundcc_control_answer below, each with the multiplexers it selects.

    // ---------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------

    state_t     state;
    logic [3:0] phase;
    logic [2:0] history;      // last three decisions, newest in bit 0
    logic [1:0] decisions;    // decisions taken in this state, up to 3
    logic       pending;      // in the dump after a window, the taken answer holds its decision
    logic       enable;       // the pump's enable as the rising edges leave it
    logic       stopping;     // from the falling edge that ends integration

    // ---------------------------------------------------------------------
    // Window and lock decode
    // ---------------------------------------------------------------------

    logic       searching;
    logic [3:0] window_last;
    logic       window_end;
    logic       deciding;

    // closing is high in a window's last logic cycle, and pending only in
    // the dump that follows it, so both stand for decodes of the state and
    // phase, which keeps those decodes out of every next-state path.
    logic closing;

    assign searching   = (state == COARSE) || (state == FINE);
    assign window_last = (state == COARSE) ? COARSE_LAST : FINE_LAST;
    assign window_end  = closing;
    assign deciding    = pending;

    // ---------------------------------------------------------------------
    // Both outcomes of the next decision
    // ---------------------------------------------------------------------

    // Each is prepared from the registers a logic cycle ahead, which is in
    // time because those registers move at most once a window, so only a
    // multiplexer lies between the taken answer and the next state in the half
    // logic cycle that follows it.
    function automatic logic lock_rule(input state_t now, input logic [2:0] last,
                                       input logic [1:0] count, input logic [7:0] value,
                                       input logic answer);
        logic alternating, paired, reversed, at_end_stop;

        // Fine tuning ends on the first reversal of its own decisions,
        // because each of its windows costs 64 input cycles. Coarse tuning
        // needs three alternating decisions, or two pairs of equal ones in
        // opposite directions: a code that reads a little differently when
        // approached from either side toggles in pairs around its target.
        alternating = (answer != last[0]) && (last[0] != last[1]);
        paired      = (answer == last[0]) && (last[0] != last[1]) && (last[1] == last[2]);
        reversed    = (answer != last[0]);

        // Three equal decisions pushing against a saturated code count as
        // lock, so a part whose target lies beyond the DAC's reach still
        // freezes.
        at_end_stop = answer ? (last[1:0] == 2'b11 && value == 8'd255)
                             : (last[1:0] == 2'b00 && value == 8'd0);

        return (now == FINE && count != 2'd0 && reversed)
            || (count >= 2'd2 && (alternating || at_end_stop))
            || (count == 2'd3 && paired);
    endfunction

    logic [7:0] code_up;
    logic [7:0] code_down;
    logic       lock_up;
    logic       lock_down;

    always_ff @(posedge div_clk) begin
        code_up   <= (code == 8'd255) ? code : code + 8'd1;
        code_down <= (code == 8'd0)   ? code : code - 8'd1;
        lock_up   <= lock_rule(state, history, decisions, code, 1'b1);
        lock_down <= lock_rule(state, history, decisions, code, 1'b0);
    end

    // ---------------------------------------------------------------------
    // Next state, for either answer
    // ---------------------------------------------------------------------

    // The registers that a decision moves take their next value through one
    // multiplexer selected by the taken answer, which is the last gate
    // before them, because the answer is taken at the falling edge and
    // leaves them half a logic cycle. Both values are formed from the other
    // registers alone.
    typedef struct packed {
        state_t     state;
        logic [3:0] phase;
        logic [7:0] code;
        logic [2:0] history;
        logic [1:0] decisions;
        logic       cp_boost;
        logic       dump;
        logic       cp_en;
    } step_t;

    logic running;
    logic to_coarse;

    assign running   = !in_reset && !hold;
    assign to_coarse = (state == ANALOG) && (phase == ANALOG_LAST) && !analog_only;

    for (genvar answer = 0; answer < 2; answer++) begin : outcome
        step_t      next;
        logic [7:0] stepped;
        logic       locked;

        assign stepped = answer ? code_up : code_down;
        assign locked  = answer ? lock_up : lock_down;

        always_comb begin
            next.state     = state;
            next.phase     = phase + 4'd1;
            next.code      = code;
            next.history   = history;
            next.decisions = decisions;

            if (in_reset) begin
                next.state     = RESET;
                next.phase     = 4'd0;
                next.code      = code_init;
                next.history   = 3'b000;
                next.decisions = 2'd0;
            end else if (hold) begin
                next.state   = FROZEN;
                next.phase   = 4'd0;
            end else begin
                case (state)
                    RESET: begin
                        next.state = ANALOG;
                        next.phase = 4'd0;
                    end

                    ANALOG: begin
                        if (analog_only)
                            next.phase = 4'd0;
                        else if (phase == ANALOG_LAST) begin
                            next.state = COARSE;
                            next.phase = 4'd0;
                        end
                    end

                    COARSE, FINE: begin
                        if (window_end) begin
                            next.phase   = 4'd0;
                        end else if (deciding) begin
                            next.code    = stepped;
                            next.history = {history[1:0], 1'(answer)};
                            if (locked) begin
                                next.decisions = 2'd0;
                                if (state == COARSE)
                                    next.state = FINE;
                                else begin
                                    next.state = FROZEN;
                                    next.phase = 4'd0;
                                end
                            end else if (decisions != 2'd3)
                                next.decisions = decisions + 2'd1;
                        end
                    end

                    default: next.phase = 4'd0;
                endcase
            end

            // The pump's controls are registered, so none glitches while
            // the phase counter turns over. A lock moves only cp_boost
            // (COARSE to FINE), and dump and the enable in FINE (to FROZEN).
            //
            // The pump may integrate from the rising edge that ends the
            // dump. stopping ends it at the falling edge half a logic cycle
            // before the window's last logic cycle: 6 input cycles of a
            // coarse window and 54 of a fine one. The code moves at the
            // first of those edges.
            next.cp_boost = running && (to_coarse || (state == COARSE && !(deciding && locked)));
            next.dump     = !running || to_coarse || window_end || state == FROZEN
                         || (state == FINE && deciding && locked);
            next.cp_en    = running && (state == RESET || (state == ANALOG && !to_coarse)
                         || (searching && !window_end && phase <= window_last - 4'd2
                             && !(state == FINE && deciding && locked)));
        end
    end

    // Six copies of the capture, each selecting at most four bits, so that
    // none needs a buffer. pending and ana_sel do not depend on the answer.
    step_t chosen;

    mundcc_control_answer #(.WIDTH(4)) take_code_high (
        .div_clk(div_clk), .up(up),
        .when_up(outcome[1].next.code[7:4]), .when_down(outcome[0].next.code[7:4]),
        .chosen(chosen.code[7:4])
    );

    mundcc_control_answer #(.WIDTH(4)) take_code_low (
        .div_clk(div_clk), .up(up),
        .when_up(outcome[1].next.code[3:0]), .when_down(outcome[0].next.code[3:0]),
        .chosen(chosen.code[3:0])
    );

    mundcc_control_answer #(.WIDTH(4)) take_state (
        .div_clk(div_clk), .up(up),
        .when_up({outcome[1].next.state, outcome[1].next.cp_en}),
        .when_down({outcome[0].next.state, outcome[0].next.cp_en}),
        .chosen({chosen.state, chosen.cp_en})
    );

    mundcc_control_answer #(.WIDTH(4)) take_phase (
        .div_clk(div_clk), .up(up),
        .when_up(outcome[1].next.phase), .when_down(outcome[0].next.phase),
        .chosen(chosen.phase)
    );

    mundcc_control_answer #(.WIDTH(4)) take_history (
        .div_clk(div_clk), .up(up),
        .when_up({outcome[1].next.history, outcome[1].next.decisions[0]}),
        .when_down({outcome[0].next.history, outcome[0].next.decisions[0]}),
        .chosen({chosen.history, chosen.decisions[0]})
    );

    mundcc_control_answer #(.WIDTH(3)) take_controls (
        .div_clk(div_clk), .up(up),
        .when_up({outcome[1].next.cp_boost, outcome[1].next.dump, outcome[1].next.decisions[1]}),
        .when_down({outcome[0].next.cp_boost, outcome[0].next.dump, outcome[0].next.decisions[1]}),
        .chosen({chosen.cp_boost, chosen.dump, chosen.decisions[1]})
    );

    // pending marks the dump after a window, in which the answer is used.
    logic pending_next;

    always_comb begin
        pending_next = pending;
        if (in_reset || hold)
            pending_next = 1'b0;
        else if (searching && window_end)
            pending_next = 1'b1;
        else if (searching && deciding)
            pending_next = 1'b0;
    end

    // ---------------------------------------------------------------------
    // State and counter
    // ---------------------------------------------------------------------

    // Only the state register is reset. The others load their reset values
    // at every edge while the state is RESET, code_init included, so a
    // bench that holds rst_n low sees a new code_init within a logic cycle.
    always_ff @(posedge div_clk or negedge reset_done) begin
        if (!reset_done)
            state <= RESET;
        else
            state <= chosen.state;
    end

    always_ff @(posedge div_clk) begin
        phase     <= chosen.phase;
        code      <= chosen.code;
        history   <= chosen.history;
        decisions <= chosen.decisions;
        pending   <= pending_next;
        cp_boost  <= chosen.cp_boost;
        dump      <= chosen.dump;
        enable    <= chosen.cp_en;
        ana_sel   <= running && (state == RESET || (state == ANALOG && !to_coarse));
    end

    // ---------------------------------------------------------------------
    // Block controls
    // ---------------------------------------------------------------------


    assign frozen = (state == FROZEN);
    assign div_en = !frozen;

    // The pump's own enable flip-flops finish the clock pulse under way when
    // cp_en falls, a period and a half of clk_out and their gates later at
    // most, so the enable falls a full logic cycle ahead of the strobe.
    // stopping and enable move on opposite edges, so cp_en cannot glitch.
    always_ff @(negedge div_clk)
        stopping <= searching && (phase == window_last - 4'd1);

    assign cp_en = enable && !stopping;

    // closing marks the window's last logic cycle, in which the pump holds.
    always_ff @(posedge div_clk)
        closing <= running && searching && (phase == window_last - 4'd1);

    // The strobe rises at the falling edge in that cycle, half a logic cycle
    // after the pump has stopped, and falls a logic cycle later, when up is
    // taken. It copies closing, so it needs no delay chain and the half
    // cycle before it holds no logic. A reset in the window's last cycle
    // still lets it fire once, which the logic ignores.
    always_ff @(negedge div_clk)
        strobe <= closing;

endmodule
