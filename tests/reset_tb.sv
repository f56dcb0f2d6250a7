// -----------------------------------------------------------------------------
// reset_tb.sv   control outputs known after reset, Icarus
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module reset_tb;

    // ---------------------------------------------------------------------
    // Run plan
    // ---------------------------------------------------------------------

    localparam int HALF_PS  = 1000;   // div_clk of a 2 GHz input
    localparam int CHECK_PS = 20;     // outputs read this long after an edge
    localparam int EPISODES = 16;
    localparam int IN_RESET = 3;      // logic cycles with rst_n low
    localparam int AFTER    = 40;     // logic cycles read after release
    localparam int OUTPUTS  = 8;
    localparam int SHOWN    = 20;

    localparam int PLANNED  = EPISODES * OUTPUTS * (1 + 2 * (IN_RESET + AFTER));

    // ---------------------------------------------------------------------
    // Design
    // ---------------------------------------------------------------------

    logic       div_clk     = 1'b0;
    logic       rst_n       = 1'b1;
    logic       up          = 1'b0;
    logic [7:0] code_init   = 8'd0;
    logic       analog_only = 1'b0;
    logic       hold        = 1'b0;

    wire  [7:0] code;
    wire        cp_en, cp_boost, dump, ana_sel, strobe, div_en, frozen;

    mundcc_control dut (
        .div_clk, .rst_n, .up, .code_init, .analog_only, .hold,
        .code, .cp_en, .cp_boost, .dump, .ana_sel, .strobe, .div_en, .frozen
    );

    always #(HALF_PS) div_clk = ~div_clk;

    // ---------------------------------------------------------------------
    // Stimulus with a fixed seed
    // ---------------------------------------------------------------------

    int unsigned seed = 32'h2f6b_91c5;

    function automatic int unsigned draw();
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return seed;
    endfunction

    // hold is rare, or nearly every episode would end in FROZEN at once
    task automatic scramble();
        up          = draw() % 2;
        code_init   = draw() % 256;
        analog_only = draw() % 4 == 0;
        hold        = draw() % 32 == 0;
    endtask

    // a time clear of both edges and the reads after them
    function automatic int offset();
        return 2 * CHECK_PS + draw() % (HALF_PS - 4 * CHECK_PS);
    endfunction

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------

    int checks  = 0;
    int unknown = 0;

    task automatic check(input string name, input logic [7:0] value);
        checks++;
        if ($isunknown(value)) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("unknown at %0t ps: %s is %b", $time, name, value);
        end
    endtask

    task automatic check_all();
        check("code",     code);
        check("cp_en",    {7'd0, cp_en});
        check("cp_boost", {7'd0, cp_boost});
        check("dump",     {7'd0, dump});
        check("ana_sel",  {7'd0, ana_sel});
        check("strobe",   {7'd0, strobe});
        check("div_en",   {7'd0, div_en});
        check("frozen",   {7'd0, frozen});
    endtask

    // reads both edges of a cycle, with new inputs in a random half
    task automatic cycle_checked();
        int late = draw() % 2;
        @(posedge div_clk);
        #(CHECK_PS);
        check_all();
        if (!late) begin
            #(offset());
            scramble();
        end
        @(negedge div_clk);
        #(CHECK_PS);
        check_all();
        if (late) begin
            #(offset());
            scramble();
        end
    endtask

    // ---------------------------------------------------------------------
    // Episodes
    // ---------------------------------------------------------------------

    // The first reset comes before the first clock edge, so it finds every
    // register unknown, as at power-up. Only the state register is reset,
    // and the others load their reset values from it at the clock edges, so
    // the outputs are read from one whole logic cycle after rst_n falls.
    initial begin
        scramble();

        for (int episode = 0; episode < EPISODES; episode++) begin
            if (episode > 0)
                @(posedge div_clk);
            #(offset());
            rst_n = 1'b0;
            @(posedge div_clk);
            @(negedge div_clk);
            #(CHECK_PS);
            check_all();

            repeat (IN_RESET) cycle_checked();
            @(negedge div_clk);
            #(offset());
            rst_n = 1'b1;
            repeat (AFTER) cycle_checked();
        end

        $display("checks = %0d", checks);
        $display("planned_checks = %0d", PLANNED);
        if (checks != PLANNED)
            unknown += PLANNED;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
