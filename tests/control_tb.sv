// -----------------------------------------------------------------------------
// control_tb.sv   control logic against a late comparator answer
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module control_tb;

    // Input period 500 ps (2 GHz), so div_clk has a 2 ns period
    localparam int DIV_HALF_PS = 1000;
    localparam int ANSWER_PS   = 200;   // comparator decision after the strobe edge
    localparam int MAX_CYCLES  = 400;   // input cycles from reset release

    logic       div_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       up      = 1'b0;
    logic [7:0] code_init;
    logic       hold    = 1'b0;
    logic [7:0] code;
    logic       cp_en, cp_boost, dump, ana_sel, strobe, div_en, frozen;

    int target;          // code at which the integrated error changes sign
    int freeze_cycle;
    int input_cycles;

    mundcc_control dut (
        .div_clk, .rst_n, .up, .code_init, .analog_only(1'b0), .hold,
        .code, .cp_en, .cp_boost, .dump, .ana_sel, .strobe, .div_en, .frozen
    );

    always #(DIV_HALF_PS) if (div_en) div_clk = ~div_clk;

    // A code below the target leaves the output duty short, so cap_p ends
    // above cap_n and the comparator answers up. At the target the sign of
    // the residual error alternates, as it does for a real offset.
    always @(posedge strobe) begin
        #(ANSWER_PS);
        if (int'(code) < target)
            up = 1'b1;
        else if (int'(code) > target)
            up = 1'b0;
        else
            up = ~up;
    end

    always @(posedge div_clk) if (rst_n) input_cycles += 4;

    // The pump must hold, neither integrating nor dumped, while the comparator reads it
    int strobes = 0, strobes_unheld = 0;
    always @(posedge strobe) begin
        strobes++;
        if (cp_en || dump) strobes_unheld++;
    end

    task automatic run(input int start, input int goal, output int cycles_to_freeze, output int final_code);
        target       = goal;
        code_init    = 8'(start);
        input_cycles = 0;
        rst_n        = 1'b0;
        #(4 * DIV_HALF_PS);
        rst_n = 1'b1;
        while (!frozen && input_cycles < MAX_CYCLES + 200) @(posedge div_clk or posedge frozen);
        cycles_to_freeze = frozen ? input_cycles : -1;
        final_code       = int'(code);
    endtask

    int cases_failed = 0;

    task automatic check(input string name, input int start, input int goal, input int low, input int high);
        int cycles, final_code;
        run(start, goal, cycles, final_code);
        $display("case %s: start %0d target %0d freeze_cycle %0d final_code %0d", name, start, goal, cycles, final_code);
        if (cycles < 0 || cycles >= MAX_CYCLES || final_code < low || final_code > high) begin
            $display("case %s: MISS", name);
            cases_failed++;
        end
    endtask

    initial begin
        check("preset_below", 125, 128, 127, 129);
        check("preset_above", 131, 128, 127, 129);
        check("top_end_stop", 252, 300, 255, 255);
        check("bottom_end_stop", 3, -40, 0, 0);
        $display("strobes = %0d, unheld = %0d", strobes, strobes_unheld);
        $display("cases_failed = %0d", cases_failed);
        $finish;
    end

endmodule
