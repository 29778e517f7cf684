`timescale 1ns / 1ns

module code_load_bench;

    localparam real        STEP          = 60.0e-6;
    localparam real        OFFSET        = -77.2 * STEP;  // ends at sign 0, code 77
    localparam logic [8:0] SEARCHED      = 9'h04d;        // +77
    localparam int         START_EDGES   = 3;             // synchroniser and edge detector
    localparam int         LOAD_EDGES    = 3;             // the same for code_load
    localparam int         RESET_EDGES   = 2;             // reset synchroniser
    localparam int         SEARCH_CYCLES = 144;
    localparam int         HOLD_EDGES    = 5;             // code_load high (Datasheet, Ports)
    localparam time        HALF_PERIOD   = 20us;

    `include "trim_ctrl_ports.svh"

    // clock, stopped at stop_level while clock_on is low
    bit   clock_on   = 1'b1;
    logic stop_level = 1'b0;
    initial clk = 1'b0;
    always #HALF_PERIOD if (clock_on || clk !== stop_level) clk = ~clk;

    int failures = 0;

    // The latch decides on the strobe's rising edge, as in the search bench without disturbances.
    initial cmp = 1'b0;
    always @(posedge strobe) begin
        #1us cmp = (OFFSET + (trim_sign ? -$itor(trim_code) : $itor(trim_code)) * STEP
                    - (half_step ? (trim_sign ? -STEP : STEP) / 2.0 : 0.0)) > 0.0;
    end

    function automatic string word_text(input logic [8:0] word);
        return $sformatf("%s%0d", word[8] ? "-" : "+", word[7:0]);
    endfunction

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    // normal mode with the given code and trim_done
    task automatic check_normal(input string name, input logic [8:0] word, input logic done);
        if (test_mode !== 1'b0 || x1_reset !== 1'b0 || strobe !== 1'b0 || half_step !== 1'b0)
            fail(name, $sformatf("not in normal mode, test_mode %b x1_reset %b strobe %b half_step %b",
                                 test_mode, x1_reset, strobe, half_step));
        if ({trim_sign, trim_code} !== word)
            fail(name, $sformatf("code %s, expected %s", word_text({trim_sign, trim_code}),
                                 word_text(word)));
        if (trim_done !== done)
            fail(name, $sformatf("trim_done %b, expected %b", trim_done, done));
    endtask

    // Stops the clock at the given level and returns once it stands.
    task automatic stop_clock(input logic level);
        stop_level = level;
        clock_on   = 1'b0;
        #(3 * HALF_PERIOD);
        if (clk !== level) fail("stop_clock", "clock did not stop");
    endtask

    // Raises code_load with code_in at a falling edge, holds it for HOLD_EDGES rising edges and
    // checks that the old code stays until edge LOAD_EDGES and the new one from then on.
    task automatic load(input string name, input logic [8:0] word);
        logic [8:0] previous;
        logic       done_previous;
        previous      = {trim_sign, trim_code};
        done_previous = trim_done;
        @(negedge clk);
        code_in   = word;
        code_load = 1'b1;
        for (int edge_count = 1; edge_count <= HOLD_EDGES; edge_count++) begin
            @(negedge clk);
            if (edge_count < LOAD_EDGES)
                check_normal($sformatf("%s, edge %0d before the load", name, edge_count),
                             previous, done_previous);
            else
                check_normal($sformatf("%s, edge %0d", name, edge_count), word, 1'b0);
        end
        // code_in is free once code_load falls
        code_load = 1'b0;
        code_in   = ~word;
        repeat (6) @(negedge clk);
        check_normal({name, ", code_in changed after the load"}, word, 1'b0);
    endtask

    // Starts a search at a falling edge and, with with_load, raises code_load with word
    // load_offset edges later (earlier when negative). Only a load detected before the start
    // edge is in force, and only until the search begins.
    task automatic search_with_load(input string name, input bit with_load, input int load_offset,
                                    input logic [8:0] word);
        int    start_at;
        int    load_at;
        bit    load_first;
        string first_error;
        first_error = "";
        load_first = with_load && (load_offset < 0);
        start_at = (load_offset < 0) ? -load_offset : 0;
        load_at  = (load_offset < 0) ? 0 : load_offset;
        @(negedge clk);
        for (int edge_count = 0; edge_count <= start_at + START_EDGES + SEARCH_CYCLES + 2; edge_count++) begin
            if (edge_count == start_at) trim_start = 1'b1;
            if (edge_count == start_at + 6) trim_start = 1'b0;
            if (with_load && edge_count == load_at) begin
                code_in   = word;
                code_load = 1'b1;
            end
            if (with_load && edge_count == load_at + HOLD_EDGES) begin
                code_load = 1'b0;
                code_in   = ~word;
            end
            @(negedge clk);
            // the loaded code in force for the edges between the load and the start
            if (load_first && edge_count + 1 >= load_at + LOAD_EDGES
                && edge_count + 1 < start_at + START_EDGES && first_error == ""
                && ({trim_sign, trim_code} !== word || test_mode !== 1'b0 || trim_done !== 1'b0))
                first_error = $sformatf("loaded code not in force at edge %0d", edge_count + 1);
            if (edge_count + 1 >= start_at + START_EDGES
                && edge_count + 1 < start_at + START_EDGES + SEARCH_CYCLES && first_error == ""
                && (test_mode !== 1'b1 || trim_done !== 1'b0))
                first_error = $sformatf("search not under way at edge %0d", edge_count + 1);
            if (edge_count + 1 == start_at + START_EDGES && first_error == ""
                && {trim_sign, trim_code} !== 9'd0)
                first_error = "search did not begin at code zero";
        end
        if (first_error != "") fail(name, first_error);
        check_normal({name, ", end of the search"}, SEARCHED, 1'b1);
    endtask

    // A search with code_load raised after falling edge number load_rise of it.
    task automatic load_inside_search(input string name, input int load_rise, input logic [8:0] word,
                                      input logic taken);
        int last_edge;
        last_edge = START_EDGES + SEARCH_CYCLES;
        @(negedge clk);
        trim_start = 1'b1;
        for (int edge_count = 1; edge_count <= last_edge + HOLD_EDGES + 4; edge_count++) begin
            @(negedge clk);
            if (edge_count == 6) trim_start = 1'b0;
            if (edge_count == load_rise) begin
                code_in   = word;
                code_load = 1'b1;
            end
            if (edge_count == load_rise + HOLD_EDGES) begin
                code_load = 1'b0;
                code_in   = ~word;
            end
            if (edge_count == last_edge)
                check_normal({name, ", end of the search"}, SEARCHED, 1'b1);
        end
        if (taken) check_normal({name, ", after the search"}, word, 1'b0);
        else       check_normal({name, ", after the search"}, SEARCHED, 1'b1);
    endtask

    // Loads a code with the clock standing at level, then lets it run.
    task automatic load_clock_stopped(input string name, input logic level, input logic [8:0] word);
        logic [8:0] previous;
        previous = {trim_sign, trim_code};
        stop_clock(level);
        code_in   = word;
        code_load = 1'b1;
        #5ms;
        check_normal({name, ", clock stopped"}, previous, 1'b0);
        clock_on = 1'b1;
        for (int edge_count = 1; edge_count <= HOLD_EDGES; edge_count++) begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            if (edge_count < LOAD_EDGES)
                check_normal($sformatf("%s, rising edge %0d after the restart", name, edge_count),
                             previous, 1'b0);
            else
                check_normal($sformatf("%s, rising edge %0d after the restart", name, edge_count),
                             word, 1'b0);
        end
        code_load = 1'b0;
        code_in   = ~word;
        repeat (4) @(negedge clk);
    endtask

    // A code in force holds while the clock stands at level.
    task automatic hold_clock_stopped(input string name, input logic level, input logic [8:0] word,
                                      input logic done);
        stop_clock(level);
        for (int milliseconds = 1; milliseconds <= 5; milliseconds++) begin
            #1ms;
            check_normal($sformatf("%s, clock stopped %0d ms", name, milliseconds), word, done);
        end
        clock_on = 1'b1;
        repeat (20) @(negedge clk);
        check_normal({name, ", clock running again"}, word, done);
    endtask

    // sign and magnitude, with unequal bit patterns and each sign against bit 7
    logic [8:0] words [] = '{9'h000, 9'h0ff, 9'h1ff, 9'h100, 9'h001, 9'h101, 9'h0aa, 9'h155,
                             9'h025, 9'h1c8, 9'h080, 9'h17f, 9'h000};

    initial begin
        rst_n      = 1'b0;
        trim_start = 1'b0;
        code_load  = 1'b0;
        code_in    = 9'd0;
        repeat (3) @(negedge clk);
        check_normal("reset held", 9'd0, 1'b0);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_normal("after reset", 9'd0, 1'b0);

        foreach (words[i]) load($sformatf("load %s", word_text(words[i])), words[i]);

        // after a search the loaded code replaces the searched one
        search_with_load("search", 1'b0, 0, 9'd0);
        load("load -255 after a search", 9'h1ff);
        load("load +254 after a load", 9'h0fe);

        // a load during a search is ignored, up to the search's last edge
        load_inside_search("load at decision 3", 40, 9'h1ff, 1'b0);
        load_inside_search("load detected at the last edge of the search",
                           START_EDGES + SEARCH_CYCLES - LOAD_EDGES, 9'h1ff, 1'b0);
        load_inside_search("load detected one edge after the search",
                           START_EDGES + SEARCH_CYCLES - LOAD_EDGES + 1, 9'h1aa, 1'b1);

        // start and load: the start wins at the same edge; a load one edge earlier is in force
        // until the search begins, one edge later it is ignored
        search_with_load("start and load at the same edge", 1'b1, 0, 9'h155);
        search_with_load("load one edge before the start", 1'b1, -1, 9'h0aa);
        search_with_load("load one edge after the start", 1'b1, 1, 9'h1c8);

        // stopped clock at either level
        hold_clock_stopped("searched code", 1'b0, SEARCHED, 1'b1);
        hold_clock_stopped("searched code", 1'b1, SEARCHED, 1'b1);
        load("load -170", 9'h1aa);
        hold_clock_stopped("loaded code", 1'b0, 9'h1aa, 1'b0);
        hold_clock_stopped("loaded code", 1'b1, 9'h1aa, 1'b0);
        load_clock_stopped("load with the clock low", 1'b0, 9'h055);
        load_clock_stopped("load with the clock high", 1'b1, 9'h1d3);

        // power-up load: code_load high through the reset
        @(negedge clk);
        rst_n     = 1'b0;
        code_in   = 9'h139;
        code_load = 1'b1;
        #1;
        check_normal("reset with code_load high", 9'd0, 1'b0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= RESET_EDGES + LOAD_EDGES + 2; edge_count++) begin
            @(negedge clk);
            if (edge_count < RESET_EDGES + LOAD_EDGES)
                check_normal($sformatf("power-up load, edge %0d after reset", edge_count), 9'd0, 1'b0);
            else
                check_normal($sformatf("power-up load, edge %0d after reset", edge_count), 9'h139, 1'b0);
        end
        code_load = 1'b0;
        code_in   = 9'd0;
        repeat (4) @(negedge clk);

        // power-up load with reset released while the clock stands high
        stop_clock(1'b1);
        rst_n     = 1'b0;
        code_in   = 9'h0c6;
        code_load = 1'b1;
        #1;
        check_normal("reset with the clock stopped", 9'd0, 1'b0);
        #1ms;
        rst_n = 1'b1;
        #1ms;
        check_normal("reset released with the clock stopped", 9'd0, 1'b0);
        clock_on = 1'b1;
        for (int edge_count = 1; edge_count <= RESET_EDGES + LOAD_EDGES + 2; edge_count++) begin
            @(posedge clk);
            #(HALF_PERIOD / 2);
            if (edge_count < RESET_EDGES + LOAD_EDGES)
                check_normal($sformatf("power-up load after a stopped clock, edge %0d", edge_count),
                             9'd0, 1'b0);
            else
                check_normal($sformatf("power-up load after a stopped clock, edge %0d", edge_count),
                             9'h0c6, 1'b0);
        end
        code_load = 1'b0;
        repeat (4) @(negedge clk);

        // reset inside a load, and inside a search from a loaded code
        @(negedge clk);
        code_in   = 9'h1ff;
        code_load = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b0;
        code_load = 1'b0;
        #1;
        check_normal("reset inside a load", 9'd0, 1'b0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_normal("idle after a reset inside a load", 9'd0, 1'b0);

        load("load +200 before a search", 9'h0c8);
        @(negedge clk);
        trim_start = 1'b1;
        repeat (START_EDGES + 5 * 16 + 7) @(negedge clk);
        trim_start = 1'b0;
        if (test_mode !== 1'b1)
            fail("reset inside a search", "search not under way before the reset");
        rst_n = 1'b0;
        #1;
        check_normal("reset inside a search", 9'd0, 1'b0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_normal("idle after a reset inside a search", 9'd0, 1'b0);

        // trim_start high through reset starts no search, and its next rising edge does
        @(negedge clk);
        trim_start = 1'b1;
        rst_n      = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (RESET_EDGES + START_EDGES + 8) @(negedge clk);
        check_normal("trim_start high through reset", 9'd0, 1'b0);
        trim_start = 1'b0;
        repeat (2) @(negedge clk);
        trim_start = 1'b1;
        repeat (START_EDGES + 1) @(negedge clk);
        if (test_mode !== 1'b1)
            fail("start after trim_start high through reset", "no search after a new rising edge");
        trim_start = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
