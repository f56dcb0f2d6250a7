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

    localparam int ANALOG_CYCLES = 8;
    localparam int COARSE_CYCLES = 4;
    localparam int FINE_CYCLES   = 16;

    typedef enum int {IN_RESET, IN_ANALOG, IN_COARSE, IN_FINE, IN_FROZEN} mode_t;

    mode_t mode;
    int    elapsed;     // logic cycles completed in this window or state
    bit    taken[$];    // decisions of the present search state, oldest first

    function automatic bit searching();
        return mode == IN_COARSE || mode == IN_FINE;
    endfunction

    function automatic int window_cycles();
        return (mode == IN_COARSE) ? COARSE_CYCLES : FINE_CYCLES;
    endfunction

    function automatic bit last_cycle();
        return searching() && elapsed == window_cycles() - 1;
    endfunction

    // ---------------------------------------------------------------------
    // One decision at the end of a window
    // ---------------------------------------------------------------------

    task automatic decide(input bit answer);
        int  count;
        bit  equal, alternate, reversal, end_stop;

        // end stop judged on the code before this step
        end_stop = answer ? (code == 8'd255) : (code == 8'd0);
        if (answer && code != 8'd255)
            code = code + 8'd1;
        else if (!answer && code != 8'd0)
            code = code - 8'd1;

        taken.push_back(answer);
        if (taken.size() > 3)
            void'(taken.pop_front());
        count = taken.size();

        equal     = count == 3 && taken[0] == taken[1] && taken[1] == taken[2];
        alternate = count == 3 && taken[0] != taken[1] && taken[1] != taken[2];
        reversal  = mode == IN_FINE && count >= 2 && taken[count - 1] != taken[count - 2];

        elapsed = 0;
        if (alternate || reversal || (equal && end_stop)) begin
            mode = (mode == IN_COARSE) ? IN_FINE : IN_FROZEN;
            taken.delete();
        end
    endtask

    // ---------------------------------------------------------------------
    // Rising edge and asynchronous reset
    // ---------------------------------------------------------------------

    // While rst_n is low every rising edge reloads code_init, as the RTL's
    // asynchronous reset branch does.
    always @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            mode    = IN_RESET;
            elapsed = 0;
            code    = code_init;
            taken.delete();
        end else if (hold) begin
            mode    = IN_FROZEN;
            elapsed = 0;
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
                    if (last_cycle())
                        decide(up);
                    else
                        elapsed = elapsed + 1;
                end
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------
    // Strobe on the falling edge
    // ---------------------------------------------------------------------

    always @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= last_cycle() && !hold;
    end

    // ---------------------------------------------------------------------
    // Block controls
    // ---------------------------------------------------------------------

    always @(mode, elapsed) begin
        cp_en    = 1'b0;
        cp_boost = 1'b0;
        dump     = 1'b1;
        ana_sel  = 1'b0;
        div_en   = 1'b1;
        frozen   = 1'b0;
        if (mode == IN_ANALOG) begin
            cp_en   = 1'b1;
            dump    = 1'b0;
            ana_sel = 1'b1;
        end else if (searching()) begin
            dump     = elapsed == 0;
            cp_en    = elapsed != 0 && !last_cycle();
            cp_boost = mode == IN_COARSE;
        end else if (mode == IN_FROZEN) begin
            div_en = 1'b0;
            frozen = 1'b1;
        end
    end

endmodule
