// -----------------------------------------------------------------------------
// logic_bench.sv   control logic against its reference model
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

module logic_bench;

    // ---------------------------------------------------------------------
    // Run plan
    // ---------------------------------------------------------------------

    localparam int HALF_PS    = 1000;   // div_clk of a 2 GHz input
    localparam int CHECK_PS   = 20;     // outputs read this long after an edge
    localparam int RUN_CYCLES = 320;    // logic cycles a run, reset included
    localparam int RELEASE    = 2;      // logic cycles from reset to release
    localparam int SYNC_CYCLES = 2;     // the reset synchronizer's flip-flops
    localparam int RUNS       = 30;
    localparam int OUTPUTS    = 8;
    localparam int SHOWN      = 20;     // mismatches printed in full
    localparam int GOALS      = 10;     // states the events must reach

    // up's input delay in flow/constraint.sdc: the routed strobe's arrival
    // plus the comparator's strobe-to-up delay
    localparam int ANSWER_LATEST_PS = 1900;

    localparam int INIT_MOVES   = 12;   // code_init changes held in reset
    localparam int INIT_AFTER   = 40;   // logic cycles read after that release

    typedef enum int {RANDOM, TARGET, ALWAYS_UP, ALWAYS_DOWN, MOSTLY_UP, MOSTLY_DOWN} answers_t;

    // ---------------------------------------------------------------------
    // Design and reference
    // ---------------------------------------------------------------------

    logic       div_clk     = 1'b0;
    logic       rst_n       = 1'b0;
    logic       up          = 1'b0;
    logic [7:0] code_init   = 8'd0;
    logic       analog_only = 1'b0;
    logic       hold        = 1'b0;

    logic [7:0] code,     expected_code;
    logic       cp_en,    expected_cp_en;
    logic       cp_boost, expected_cp_boost;
    logic       dump,     expected_dump;
    logic       ana_sel,  expected_ana_sel;
    logic       strobe,   expected_strobe;
    logic       div_en,   expected_div_en;
    logic       frozen,   expected_frozen;

    mundcc_control dut (
        .div_clk, .rst_n, .up, .code_init, .analog_only, .hold,
        .code, .cp_en, .cp_boost, .dump, .ana_sel, .strobe, .div_en, .frozen
    );

    control_reference reference (
        .div_clk, .rst_n, .up, .code_init, .analog_only, .hold,
        .code     (expected_code),
        .cp_en    (expected_cp_en),
        .cp_boost (expected_cp_boost),
        .dump     (expected_dump),
        .ana_sel  (expected_ana_sel),
        .strobe   (expected_strobe),
        .div_en   (expected_div_en),
        .frozen   (expected_frozen)
    );

    // The clock runs on in FROZEN, although the prescaler stops there, so
    // that the bench also sees the logic stay frozen.
    always #(HALF_PS) div_clk = ~div_clk;

    // ---------------------------------------------------------------------
    // Random numbers with fixed seeds
    // ---------------------------------------------------------------------

    int unsigned stimulus_seed;
    int unsigned answer_seed;

    function automatic int unsigned draw(inout int unsigned state);
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return state;
    endfunction

    // ---------------------------------------------------------------------
    // Comparator
    // ---------------------------------------------------------------------

    answers_t answers;
    int       target;
    bit       latest;     // every answer at the latest time the constraints allow

    // The answer arrives at any time in the logic cycle between the strobe
    // and the rising edge that takes it, up to the latest time of up's input
    // delay. It follows the model's strobe, so a design that misses a strobe
    // still gets its answer.
    always @(posedge expected_strobe) begin
        logic answer;
        case (answers)
            RANDOM:      answer = draw(answer_seed) % 2 == 0;
            TARGET:      answer = (int'(expected_code) == target) ? !up : int'(expected_code) < target;
            ALWAYS_UP:   answer = 1'b1;
            ALWAYS_DOWN: answer = 1'b0;
            MOSTLY_UP:   answer = draw(answer_seed) % 8 != 0;
            MOSTLY_DOWN: answer = draw(answer_seed) % 8 == 0;
            default:     answer = 1'b0;
        endcase
        if (latest)
            #(ANSWER_LATEST_PS);
        else
            #(1 + draw(answer_seed) % ANSWER_LATEST_PS);
        up = answer;
    end

    // ---------------------------------------------------------------------
    // Comparison
    // ---------------------------------------------------------------------

    int checks   = 0;
    int planned  = 0;
    int failures = 0;
    int runs     = 0;

    task automatic check(input string name, input logic [7:0] actual, input logic [7:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0t ps: %s is %0d, model %0d", $time, name, actual, expected);
        end
    endtask

    task automatic compare();
        check("code",     code,            expected_code);
        check("cp_en",    8'(cp_en),       8'(expected_cp_en));
        check("cp_boost", 8'(cp_boost),    8'(expected_cp_boost));
        check("dump",     8'(dump),        8'(expected_dump));
        check("ana_sel",  8'(ana_sel),     8'(expected_ana_sel));
        check("strobe",   8'(strobe),      8'(expected_strobe));
        check("div_en",   8'(div_en),      8'(expected_div_en));
        check("frozen",   8'(frozen),      8'(expected_frozen));
    endtask

    // ---------------------------------------------------------------------
    // Coverage of the stimulus
    // ---------------------------------------------------------------------

    int decisions     = 0;
    int at_top        = 0;
    int at_bottom     = 0;
    int freezes       = 0;
    int hold_seen[5]  = '{default: 0};
    int only_seen[5]  = '{default: 0};
    int reset_seen[5] = '{default: 0};

    always @(posedge expected_strobe) begin
        decisions++;
        if (expected_code == 8'd255) at_top++;
        if (expected_code == 8'd0)   at_bottom++;
    end

    always @(posedge expected_frozen) freezes++;

    task automatic reached(input string what, input int count);
        checks++;
        if (count == 0) begin
            failures++;
            $display("stimulus never reached %s", what);
        end
    endtask

    // ---------------------------------------------------------------------
    // One run
    // ---------------------------------------------------------------------

    // Cycles count from the run's own reset. Every cycle applies its events
    // at one random time in one half, clear of both edges and their reads.
    task automatic events(input int cycle, input int init,
                          input int hold_on, input int hold_off,
                          input int only_on, input int only_off, input int reset_at);
        bit again       = reset_at >= 0;
        bit enter_reset = cycle == 0 || (again && cycle == reset_at);
        bit load_init   = cycle == 1 || (again && cycle == reset_at + 1);
        bit leave_reset = cycle == RELEASE || (again && cycle == reset_at + RELEASE);
        bit init_held   = (cycle > 1 && cycle <= RELEASE + SYNC_CYCLES)
                       || (again && cycle > reset_at + 1 && cycle <= reset_at + RELEASE + SYNC_CYCLES);

        if (cycle == 0) begin
            hold        = 1'b0;
            analog_only = 1'b0;
        end

        if (cycle == hold_on)  hold = 1'b1;
        if (cycle == hold_off) hold = 1'b0;
        if (cycle == only_on)  analog_only = 1'b1;
        if (cycle == only_off) analog_only = 1'b0;
        if (cycle == hold_on)  hold_seen[reference.mode]++;
        if (cycle == only_on)  only_seen[reference.mode]++;

        // code_init moves freely outside reset, where the counter ignores
        // it, but is held until the synchronizer has released the state
        if (load_init)
            code_init = 8'(init);
        else if ((rst_n && !init_held) || enter_reset)
            code_init = 8'(draw(stimulus_seed));

        if (leave_reset)
            rst_n = 1'b1;

        if (enter_reset) begin
            reset_seen[reference.mode]++;
            rst_n = 1'b0;
            #(CHECK_PS);
            compare();
        end
    endtask

    task automatic run(input string name, input int unsigned seed, input int init,
                       input answers_t how, input int goal,
                       input int hold_on, input int hold_off,
                       input int only_on, input int only_off, input int reset_at);
        int failed_before = failures;

        stimulus_seed = seed;
        answer_seed   = ~seed;
        answers       = how;
        target        = goal;
        planned      += OUTPUTS * (2 * RUN_CYCLES + 1 + (reset_at >= 0 ? 1 : 0));

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            bit late = draw(stimulus_seed) % 2 == 1;
            int at   = 2 * CHECK_PS + int'(draw(stimulus_seed) % (HALF_PS - 4 * CHECK_PS));

            @(posedge div_clk);
            #(CHECK_PS);
            compare();
            if (!late) begin
                #(at - CHECK_PS);
                events(cycle, init, hold_on, hold_off, only_on, only_off, reset_at);
            end

            @(negedge div_clk);
            #(CHECK_PS);
            compare();
            if (late) begin
                #(at - CHECK_PS);
                events(cycle, init, hold_on, hold_off, only_on, only_off, reset_at);
            end
        end

        runs++;
        $display("run %-18s code %3d  %0d failed checks", name, expected_code, failures - failed_before);
    endtask

    // ---------------------------------------------------------------------
    // code_init moved while in reset
    // ---------------------------------------------------------------------

    // Each new code_init must be the code one logic cycle later, whatever
    // the time in the cycle at which it moved. The run is then released and
    // read like any other, so the search starts from the last of them.
    task automatic init_in_reset(input string name, input int unsigned seed);
        int failed_before = failures;
        logic [7:0] value;

        stimulus_seed = seed;
        answer_seed   = ~seed;
        answers       = RANDOM;
        hold          = 1'b0;
        analog_only   = 1'b0;
        planned      += INIT_MOVES * (1 + OUTPUTS) + OUTPUTS * 2 * INIT_AFTER;

        @(posedge div_clk);
        #(2 * CHECK_PS + int'(draw(stimulus_seed) % (HALF_PS - 4 * CHECK_PS)));
        rst_n = 1'b0;

        for (int move = 0; move < INIT_MOVES; move++) begin
            @(posedge div_clk);
            #(2 * CHECK_PS + int'(draw(stimulus_seed) % (2 * HALF_PS - 4 * CHECK_PS)));
            value     = 8'(draw(stimulus_seed));
            code_init = value;
            #(2 * HALF_PS);
            check("code one logic cycle after code_init", code, value);
            compare();
        end

        @(negedge div_clk);
        #(HALF_PS / 2);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < INIT_AFTER; cycle++) begin
            @(posedge div_clk);
            #(CHECK_PS);
            compare();
            @(negedge div_clk);
            #(CHECK_PS);
            compare();
        end

        runs++;
        $display("run %-18s code %3d  %0d failed checks", name, expected_code, failures - failed_before);
    endtask

    // ---------------------------------------------------------------------
    // Runs
    // ---------------------------------------------------------------------

    // -1 leaves an event out. The model reaches COARSE near cycle 12 and,
    // from a preset a few codes away, FINE near cycle 40.
    initial begin
        //   name                 seed  init  answers      target  hold       only       reset
        run("random_a",           101,  128,  RANDOM,      0,      -1,  -1,   -1,  -1,   -1);
        run("random_b",           102,   37,  RANDOM,      0,      -1,  -1,   -1,  -1,   -1);
        run("random_c",           103,  220,  RANDOM,      0,      -1,  -1,   -1,  -1,   -1);
        run("random_d",           104,    1,  RANDOM,      0,      -1,  -1,   -1,  -1,   -1);
        run("random_e",           105,  254,  RANDOM,      0,      -1,  -1,   -1,  -1,   -1);
        run("random_reset",       106,    5,  RANDOM,      0,      -1,  -1,   -1,  -1,   17);
        run("target_near",        107,  125,  TARGET,      128,    -1,  -1,   -1,  -1,   -1);
        run("target_far_up",      108,   60,  TARGET,      100,    -1,  -1,   -1,  -1,   -1);
        run("target_far_down",    109,  200,  TARGET,      170,    -1,  -1,   -1,  -1,   -1);
        run("top_stop",           110,  252,  ALWAYS_UP,   0,      -1,  -1,   -1,  -1,   -1);
        run("top_at_end",         111,  255,  ALWAYS_UP,   0,      -1,  -1,   -1,  -1,   -1);
        run("top_run_in",         112,  230,  ALWAYS_UP,   0,      -1,  -1,   -1,  -1,   -1);
        run("top_noisy",          113,  248,  MOSTLY_UP,   0,      -1,  -1,   -1,  -1,   -1);
        run("bottom_stop",        114,    3,  ALWAYS_DOWN, 0,      -1,  -1,   -1,  -1,   -1);
        run("bottom_at_end",      115,    0,  ALWAYS_DOWN, 0,      -1,  -1,   -1,  -1,   -1);
        run("bottom_run_in",      116,   25,  ALWAYS_DOWN, 0,      -1,  -1,   -1,  -1,   -1);
        run("bottom_noisy",       117,    7,  MOSTLY_DOWN, 0,      -1,  -1,   -1,  -1,   -1);
        run("hold_in_analog",     118,  128,  TARGET,      131,     6,  30,   -1,  -1,   -1);
        run("hold_in_coarse",     119,  100,  TARGET,      110,    22,  40,   -1,  -1,   -1);
        run("hold_in_fine",       120,  125,  TARGET,      127,    50,  90,   -1,  -1,   -1);
        run("hold_through_reset", 121,  128,  RANDOM,      0,       0,   5,   -1,  -1,   -1);
        run("only_in_analog",     122,  128,  TARGET,      126,    -1,  -1,    5,  25,   -1);
        run("only_in_coarse",     123,  128,  TARGET,      140,    -1,  -1,   18,  60,   -1);
        run("only_and_hold",      124,  128,  TARGET,      126,     9,  20,    7,  30,   -1);
        run("reset_in_analog",    125,  128,  TARGET,      133,    -1,  -1,   -1,  -1,    8);
        run("reset_in_coarse",    126,  140,  TARGET,      150,    -1,  -1,   -1,  -1,   30);
        run("reset_in_fine",      127,  125,  TARGET,      127,    -1,  -1,   -1,  -1,   55);
        latest = 1'b1;
        run("late_below",         128,  122,  TARGET,      128,    -1,  -1,   -1,  -1,   -1);
        run("late_top_stop",      129,  251,  ALWAYS_UP,   0,      -1,  -1,   -1,  -1,   -1);
        latest = 1'b0;
        init_in_reset("init_in_reset", 130);

        $display("decisions %0d, of them %0d at code 255 and %0d at code 0, %0d freezes",
                 decisions, at_top, at_bottom, freezes);
        $display("hold asserted in ANALOG %0d, COARSE %0d, FINE %0d",
                 hold_seen[1], hold_seen[2], hold_seen[3]);
        $display("analog_only asserted in ANALOG %0d, COARSE %0d",
                 only_seen[1], only_seen[2]);
        $display("rst_n asserted in ANALOG %0d, COARSE %0d, FINE %0d, FROZEN %0d",
                 reset_seen[1], reset_seen[2], reset_seen[3], reset_seen[4]);

        // Event cycles are fixed, so a change of the sequence's timing can
        // move an event out of the state it was meant for. Each such miss
        // counts as a failed check.
        planned += GOALS;
        reached("a decision at code 255",     at_top);
        reached("a decision at code 0",       at_bottom);
        reached("hold in ANALOG",             hold_seen[1]);
        reached("hold in COARSE",             hold_seen[2]);
        reached("hold in FINE",               hold_seen[3]);
        reached("analog_only in ANALOG",      only_seen[1]);
        reached("analog_only in COARSE",      only_seen[2]);
        reached("rst_n in ANALOG",            reset_seen[1]);
        reached("rst_n in COARSE",            reset_seen[2]);
        reached("rst_n in FINE",              reset_seen[3]);

        if (runs != RUNS || checks < planned)
            failures += 1 + planned - checks;

        $display("runs = %0d", runs);
        $display("checks = %0d", checks);
        $display("planned_checks = %0d", planned);
        $display("failures = %0d", failures);
        $finish;
    end

    // ---------------------------------------------------------------------
    // Watchdog
    // ---------------------------------------------------------------------

    initial begin
        #(4 * RUNS * RUN_CYCLES * HALF_PS);
        $display("logic_bench: timed out after %0t ps", $time);
        $fatal(1);
    end

endmodule
