// -----------------------------------------------------------------------------
// mundcc_control_answer.sv   capture of up and the multiplexers it selects
// -----------------------------------------------------------------------------

// A flip-flop with nothing in front of it takes up at every falling edge of
// div_clk, and selects between the two next values of up to four register
// bits, so that it drives their multiplexers without a buffer.
// Synthesis keeps this module whole, so the multiplexer stays the last gate
// before the registers and the half logic cycle from the falling edge holds
// only it.
(* keep_hierarchy *)
module mundcc_control_answer #(
    parameter int WIDTH = 4
) (
    input  logic             div_clk,
    input  logic             up,
    input  logic [WIDTH-1:0] when_up,
    input  logic [WIDTH-1:0] when_down,
    output logic [WIDTH-1:0] chosen
);

    logic taken;

    always_ff @(negedge div_clk)
        taken <= up;

    assign chosen = taken ? when_up : when_down;

endmodule
