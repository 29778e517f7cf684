`timescale 1ns / 1ns

module reset_bench;

    localparam real STEP        = 60.0e-6;
    localparam real OFFSET      = 200.3 * STEP;  // ends at sign 1, code 200
    localparam int  START_EDGES = 3;
    localparam time HALF_PERIOD = 20us;

    `include "trim_ctrl_ports.svh"

    initial clk = 1'b0;
    always #HALF_PERIOD clk = ~clk;

    logic [13:0] outputs;
    assign outputs = {trim_code, trim_sign, trim_done, half_step, strobe, x1_reset, test_mode};

    int unknown_outputs = 0;
    int failures = 0;
    bit watching = 1'b0;

    // every output change and every clock period, from just after time zero
    always @(outputs) if (watching) check_known("output change");
    always @(negedge clk) if (watching) check_known("falling clock edge");

    task automatic check_known(input string where);
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): outputs %b", $time, where, outputs);
        end
    endtask

    task automatic check_reset_state(input string where);
        if (outputs !== 14'd0) begin
            failures++;
            $display("FAIL %s: outputs %b, expected all zero", where, outputs);
        end
    endtask

    // The latch output is unknown until its first decision, then follows
    // residual = offset + signed_code * step - (half_step ? sign_of_active_code * step / 2 : 0).
    initial cmp = 1'bx;
    always @(posedge strobe) begin
        #1us cmp = (OFFSET + (trim_sign ? -$itor(trim_code) : $itor(trim_code)) * STEP
                    - (half_step ? (trim_sign ? -STEP : STEP) / 2.0 : 0.0)) > 0.0;
    end

    // Starts a search and returns after clock edge number edges of it.
    task automatic start_search(input int edges);
        @(negedge clk);
        trim_start = 1'b1;
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(negedge clk);
            if (edge_count == 6) trim_start = 1'b0;
        end
    endtask

    // Asserts reset between clock edges once the given output is high.
    task automatic reset_inside_search(input string name, input int edges);
        start_search(edges);
        #7us;
        if (test_mode !== 1'b1 || half_step !== 1'b1 || trim_code === 8'd0) begin
            failures++;
            $display("FAIL %s: search not under way before the reset, outputs %b", name, outputs);
        end
        $display("%s: outputs before reset %b", name, outputs);
        rst_n = 1'b0;
        #1;
        check_reset_state({name, ", right after reset"});
        repeat (2) @(negedge clk);
        check_reset_state({name, ", reset held"});
        rst_n = 1'b1;
        repeat (10) @(negedge clk);
        check_reset_state({name, ", idle after reset"});
    endtask

    // Loads a code, holding code_load over four rising edges; code_in is unknown outside loads.
    task automatic load(input string name, input logic [8:0] word);
        @(negedge clk);
        code_in   = word;
        code_load = 1'b1;
        repeat (4) @(negedge clk);
        code_load = 1'b0;
        code_in   = 9'bx;
        repeat (2) @(negedge clk);
        if ({trim_sign, trim_code} !== word || trim_done !== 1'b0 || test_mode !== 1'b0) begin
            failures++;
            $display("FAIL %s: outputs %b, expected code %b with trim_done low", name, outputs, word);
        end
    endtask

    task automatic full_search(input string name);
        start_search(START_EDGES + 144);
        if (test_mode !== 1'b0 || trim_done !== 1'b1 || trim_sign !== 1'b1 || trim_code !== 8'd200) begin
            failures++;
            $display("FAIL %s: outputs %b, expected sign 1 and code 200 with trim_done high", name, outputs);
        end
    endtask

    initial begin
        trim_start = 1'b0;
        code_load  = 1'bx;
        code_in    = 9'bx;
        // after every process has started, so the falling reset is seen at time zero
        #0 rst_n = 1'b0;
        #1;
        watching = 1'b1;
        check_known("right after reset");
        check_reset_state("right after reset");
        repeat (3) @(negedge clk);
        check_reset_state("reset held with the clock running");
        code_load = 1'b0;
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check_reset_state("idle after reset");

        full_search("first search");
        // x1 reset of decision 4 and strobe of decision 5
        reset_inside_search("reset during x1 reset", START_EDGES + 4 * 16 + 1);
        reset_inside_search("reset during strobe", START_EDGES + 5 * 16 + 15);
        full_search("search after reset");
        rst_n = 1'b0;
        #1;
        check_reset_state("reset after a finished search");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        load("load of -85", 9'h155);
        rst_n = 1'b0;
        #1;
        check_reset_state("reset after a load");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        check_reset_state("idle after a reset after a load");

        // A load held through reset is taken once reset is released.
        code_in   = 9'h0aa;
        code_load = 1'b1;
        rst_n     = 1'b0;
        #1;
        check_reset_state("reset with code_load high");
        repeat (2) @(negedge clk);
        check_reset_state("reset held with code_load high");
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        code_load = 1'b0;
        code_in   = 9'bx;
        repeat (2) @(negedge clk);
        if ({trim_sign, trim_code} !== 9'h0aa || trim_done !== 1'b0 || test_mode !== 1'b0) begin
            failures++;
            $display("FAIL load held through reset: outputs %b, expected code +170", outputs);
        end
        rst_n = 1'b0;
        #1;
        check_reset_state("reset after the held load");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
