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

    state_t     state;
    logic [3:0] phase;
    logic [1:0] history;      // last two decisions, newest in bit 0
    logic [1:0] decisions;    // decisions taken in this state, up to 3

    logic [3:0] window_last;
    logic       window_end;
    logic       searching;

    assign searching   = (state == COARSE) || (state == FINE);
    assign window_last = (state == COARSE) ? COARSE_LAST : FINE_LAST;
    assign window_end  = searching && (phase == window_last);

    // ---------------------------------------------------------------------
    // Lock detection on the decision that this edge registers
    // ---------------------------------------------------------------------

    logic [2:0] history_next;
    logic [7:0] code_next;
    logic       alternating;
    logic       reversed;
    logic       at_end_stop;
    logic       locked;

    assign history_next = {history[1:0], up};

    always_comb begin
        code_next = code;
        if (up && code != 8'd255)
            code_next = code + 8'd1;
        else if (!up && code != 8'd0)
            code_next = code - 8'd1;
    end

    // Three equal decisions pushing against a saturated code count as lock,
    // so a part whose target lies beyond the DAC's reach still freezes.
    assign at_end_stop = (history_next == 3'b111 && code == 8'd255)
                      || (history_next == 3'b000 && code == 8'd0);

    // Fine tuning ends on the first reversal of its own decisions, because
    // each of its windows costs 64 input cycles. Coarse tuning still needs
    // three alternating decisions.
    assign alternating = (history_next[0] != history_next[1]) && (history_next[1] != history_next[2]);
    assign reversed    = (history_next[0] != history_next[1]);

    assign locked = (state == FINE && decisions != 2'd0 && reversed)
                 || (decisions == 2'd2 && (alternating || at_end_stop));

    // ---------------------------------------------------------------------
    // Sequencer, counter and decision history
    // ---------------------------------------------------------------------

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= RESET;
            phase     <= 4'd0;
            history   <= 2'b00;
            decisions <= 2'd0;
            code      <= code_init;
        end else if (hold) begin
            state <= FROZEN;
            phase <= 4'd0;
        end else begin
            case (state)
                RESET: begin
                    state <= ANALOG;
                    phase <= 4'd0;
                end

                ANALOG: begin
                    if (analog_only)
                        phase <= 4'd0;
                    else if (phase == ANALOG_LAST) begin
                        state <= COARSE;
                        phase <= 4'd0;
                    end else
                        phase <= phase + 4'd1;
                end

                COARSE, FINE: begin
                    if (window_end) begin
                        phase   <= 4'd0;
                        code    <= code_next;
                        history <= history_next[1:0];
                        if (locked) begin
                            if (state == COARSE)
                                state <= FINE;
                            else
                                state <= FROZEN;
                            decisions <= 2'd0;
                        end else if (decisions != 2'd2)
                            decisions <= decisions + 2'd1;
                    end else
                        phase <= phase + 4'd1;
                end

                default: phase <= 4'd0;
            endcase
        end
    end

    // ---------------------------------------------------------------------
    // Strobe on the falling edge of the window's last logic cycle
    // ---------------------------------------------------------------------

    // The comparator then has half a logic cycle before the rising edge that
    // registers its answer, and the dump that edge opens starts after it.
    always_ff @(negedge div_clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= window_end && !hold;
    end

    // ---------------------------------------------------------------------
    // Block controls
    // ---------------------------------------------------------------------

    always_comb begin
        cp_en    = 1'b0;
        cp_boost = 1'b0;
        dump     = 1'b1;
        ana_sel  = 1'b0;
        div_en   = 1'b1;
        frozen   = 1'b0;
        case (state)
            ANALOG: begin
                cp_en   = 1'b1;
                dump    = 1'b0;
                ana_sel = 1'b1;
            end
            // The pump holds in the last phase, so the comparator reads
            // caps that carry no clock ripple.
            COARSE, FINE: begin
                cp_en    = (phase != 4'd0) && !window_end;
                dump     = (phase == 4'd0);
                cp_boost = (state == COARSE);
            end
            FROZEN: begin
                div_en = 1'b0;
                frozen = 1'b1;
            end
            default: ;
        endcase
    end

endmodule
