// -----------------------------------------------------------------------------
// control_reference.sv   behavioural model of the calibration sequencer
// -----------------------------------------------------------------------------

// Kept as plain procedural code with its own counters and decision list,
// so that it shares few mistakes with the RTL.
module control_reference (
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
    // Sequence constants, in logic cycles
    // ---------------------------------------------------------------------

    localparam int SYNC_EDGES    = 2;
    localparam int ANALOG_CYCLES = 8;
    localparam int COARSE_CYCLES = 4;
    localparam int FINE_CYCLES   = 16;

    typedef enum int {IN_RESET, IN_ANALOG, IN_COARSE, IN_FINE, IN_FROZEN} mode_t;

    mode_t mode;
    int    synced;      // rising edges seen with rst_n high, up to SYNC_EDGES
    int    elapsed;     // logic cycles completed in this window or state
    bit    waiting;     // a window has closed and its answer is not yet used
    bit    answer;      // up as taken at the falling edge in the dump after the window
    bit    closing;     // in a window's last logic cycle, as the last rising edge left it
    bit    taken[$];    // last decisions of the present search state, up to four, oldest first

    function automatic bit searching();
        return mode == IN_COARSE || mode == IN_FINE;
    endfunction

    function automatic int window_cycles();
        return (mode == IN_COARSE) ? COARSE_CYCLES : FINE_CYCLES;
    endfunction

    // ---------------------------------------------------------------------
    // One decision, at the end of the dump after its window
    // ---------------------------------------------------------------------

    task automatic decide(input bit decision);
        int  count;
        bit  equal, alternate, paired, reversal, end_stop;

        // end stop judged on the code before this step
        end_stop = decision ? (code == 8'd255) : (code == 8'd0);
        if (decision && code != 8'd255)
            code = code + 8'd1;
        else if (!decision && code != 8'd0)
            code = code - 8'd1;

        taken.push_back(decision);
        if (taken.size() > 4)
            void'(taken.pop_front());
        count = taken.size();

        // the last three decisions, and all four for the pairs
        equal     = count >= 3 && taken[count - 3] == taken[count - 2] && taken[count - 2] == taken[count - 1];
        alternate = count >= 3 && taken[count - 3] != taken[count - 2] && taken[count - 2] != taken[count - 1];
        paired    = count == 4 && taken[0] == taken[1] && taken[1] != taken[2] && taken[2] == taken[3];
        reversal  = mode == IN_FINE && count >= 2 && taken[count - 1] != taken[count - 2];

        // A window that becomes fine keeps counting from its dump
        elapsed = 1;
        if (alternate || paired || reversal || (equal && end_stop)) begin
            taken.delete();
            if (mode == IN_COARSE)
                mode = IN_FINE;
            else begin
                mode    = IN_FROZEN;
                elapsed = 0;
            end
        end
    endtask

    // ---------------------------------------------------------------------
    // Controls after an edge
    // ---------------------------------------------------------------------

    task automatic drive();
        dump     = 1'b1;
        ana_sel  = 1'b0;
        cp_boost = 1'b0;
        if (mode == IN_ANALOG) begin
            dump    = 1'b0;
            ana_sel = 1'b1;
        end else if (searching()) begin
            dump     = elapsed == 0;
            cp_boost = mode == IN_COARSE;
        end
        cp_en = mode == IN_ANALOG || (searching() && elapsed >= 1 && elapsed <= window_cycles() - 2);
    endtask

    // frozen and the prescaler's enable follow the state at once
    always @(mode) begin
        frozen = mode == IN_FROZEN;
        div_en = !frozen;
    end

    // ---------------------------------------------------------------------
    // Reset
    // ---------------------------------------------------------------------

    // Only the sequencer's state follows rst_n at once. The code and the
    // pump's controls keep their values until the next edge.
    always @(negedge rst_n) begin
        mode   = IN_RESET;
        synced = 0;
    end

    // ---------------------------------------------------------------------
    // Rising edge
    // ---------------------------------------------------------------------

    always @(posedge div_clk) begin
        if (!(rst_n && synced == SYNC_EDGES)) begin
            mode    = IN_RESET;
            elapsed = 0;
            waiting = 1'b0;
            code    = code_init;
            taken.delete();
        end else if (hold) begin
            mode    = IN_FROZEN;
            elapsed = 0;
            waiting = 1'b0;
        end else begin
            case (mode)
                IN_RESET: begin
                    mode    = IN_ANALOG;
                    elapsed = 0;
                end
                IN_ANALOG: begin
                    if (analog_only)
                        elapsed = 0;
                    else if (elapsed == ANALOG_CYCLES - 1) begin
                        mode    = IN_COARSE;
                        elapsed = 0;
                    end else
                        elapsed = elapsed + 1;
                end
                IN_COARSE, IN_FINE: begin
                    if (elapsed == window_cycles() - 1) begin
                        elapsed = 0;
                        waiting = 1'b1;
                    end else if (elapsed == 0 && waiting) begin
                        waiting = 1'b0;
                        decide(answer);
                    end else
                        elapsed = elapsed + 1;
                end
                default: elapsed = 0;
            endcase
        end

        if (rst_n && synced < SYNC_EDGES)
            synced = synced + 1;
        drive();
        closing = searching() && elapsed == window_cycles() - 1;
    end

    // ---------------------------------------------------------------------
    // Falling edge: strobe and answer
    // ---------------------------------------------------------------------

    // The strobe covers the logic cycle from the falling edge in a window's
    // last logic cycle to the falling edge in the dump after it, where up is
    // taken. It follows the last rising edge, so a reset between the two
    // does not stop it.
    always @(negedge div_clk) begin
        if (waiting && elapsed == 0)
            answer = up;
        strobe <= closing;

        // integration ends half a logic cycle early
        if (searching() && elapsed == window_cycles() - 2)
            cp_en = 1'b0;
    end

endmodule
