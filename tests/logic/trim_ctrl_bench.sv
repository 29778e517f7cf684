`timescale 1ns / 1ns

module trim_ctrl_bench;

    localparam real STEP          = 60.0e-6;  // nominal LSB
    localparam real TEST_GAIN     = 120.0;    // x1 gain at the strobe, budget floor
    localparam real LATCH_OFFSET  = 1.5e-3;   // latch offset, 1 sigma
    localparam int  START_EDGES   = 3;        // two synchroniser flops and the edge detector
    localparam int  SEARCH_CYCLES = 144;
    localparam int  RANDOM_CASES  = 200;
    localparam int  VARIANTS      = 5;
    localparam time HALF_PERIOD   = 20us;     // 25 kHz tester clock

    `include "trim_ctrl_ports.svh"

    // clock, stopped by clock_on at its low level
    bit clock_on = 1'b1;
    initial clk = 1'b0;
    always #HALF_PERIOD if (clock_on || clk) clk = ~clk;

    // case under test
    real offset;
    real null_shift;
    real latch_offset;

    int failures = 0;
    int searches = 0;

    // The comparator sees the residual offset at x1, with the latch offset divided by the test gain:
    // residual = offset + signed_code * step - (half_step ? sign_of_active_code * step / 2 : 0)
    //            + null_shift + latch_offset / test_gain
    // signed_code is +code for sign 0 and -code for sign 1, so the half step opposes the active code.
    function automatic real residual();
        real signed_code;
        real active_sign;
        signed_code = trim_sign ? -$itor(trim_code) : $itor(trim_code);
        active_sign = trim_sign ? -1.0 : 1.0;
        return offset + signed_code * STEP - (half_step ? active_sign * STEP / 2.0 : 0.0)
               + null_shift + latch_offset / TEST_GAIN;
    endfunction

    // The latch decides on the strobe's rising edge and holds its output until the next strobe.
    always @(posedge strobe) begin
        #1us cmp = (residual() > 0.0);
    end

    function automatic real limit_code(input real code);
        if (code > 255.0) return 255.0;
        if (code < -255.0) return -255.0;
        return code;
    endfunction

    // nearest code to -offset / step, ties away from zero
    function automatic int best_code(input real case_offset);
        real ideal;
        ideal = limit_code(-case_offset / STEP);
        return (ideal >= 0.0) ? $rtoi(ideal + 0.5) : -$rtoi(-ideal + 0.5);
    endfunction

    function automatic int signed_result();
        return trim_sign ? -int'(trim_code) : int'(trim_code);
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Expected outputs after clock edge number edge_count of a search.
    function automatic string sequence_error(input int edge_count);
        int position;
        int phase;
        if (edge_count < START_EDGES) begin
            if (test_mode !== 1'b0 || x1_reset !== 1'b0 || strobe !== 1'b0 || half_step !== 1'b0)
                return "search began before the synchroniser latency";
            return "";
        end
        if (edge_count == START_EDGES + SEARCH_CYCLES) begin
            if (test_mode !== 1'b0) return "test_mode high after the search";
            if (trim_done !== 1'b1) return "trim_done not high after 144 cycles";
            if (half_step !== 1'b0) return "half_step high after the search";
            if (x1_reset !== 1'b0 || strobe !== 1'b0) return "x1_reset or strobe high after the search";
            return "";
        end
        position = edge_count - START_EDGES;
        phase = position % 16;
        if (test_mode !== 1'b1) return "test_mode low inside the search";
        if (trim_done !== 1'b0) return "trim_done high inside the search";
        if (x1_reset !== (phase < 2)) return "x1_reset out of place";
        if (strobe !== (phase == 15)) return "strobe out of place";
        if (half_step !== (position >= 16)) return "half_step out of place";
        if (position < 16 && (trim_code !== 8'd0 || trim_sign !== 1'b0))
            return "sign decision not at code zero";
        return "";
    endfunction

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    task automatic run_search(input string name, input real case_offset, input real case_null,
                              input real case_latch, input bit start_again);
        string message;
        string first_error;
        int    best;
        int    result;
        real   target;
        logic [7:0] held_code;
        logic       held_sign;

        offset       = case_offset;
        null_shift   = case_null;
        latch_offset = case_latch;
        searches++;
        first_error  = "";

        @(negedge clk);
        trim_start = 1'b1;
        for (int edge_count = 1; edge_count <= START_EDGES + SEARCH_CYCLES; edge_count++) begin
            @(negedge clk);
            if (edge_count == 6) trim_start = 1'b0;
            if (start_again && edge_count == 60) trim_start = 1'b1;
            if (start_again && edge_count == 70) trim_start = 1'b0;
            message = sequence_error(edge_count);
            if (first_error == "" && message != "")
                first_error = $sformatf("%s at clock edge %0d", message, edge_count);
        end
        if (first_error != "") fail(name, first_error);

        result = signed_result();
        best   = best_code(case_offset);
        if (result > best + 1 || result < best - 1)
            fail(name, $sformatf("code %0d, best code %0d", result, best));

        // The model is exact, so the search must round the disturbed offset.
        target = limit_code(-(case_offset + case_null + case_latch / TEST_GAIN) / STEP);
        if (magnitude($itor(result) - target) > 0.5 + 1.0e-6)
            fail(name, $sformatf("code %0d, nearest to the disturbed offset %.3f", result, target));

        // hold with the clock stopped, then running
        held_code = trim_code;
        held_sign = trim_sign;
        clock_on  = 1'b0;
        #5ms;
        if (trim_code !== held_code || trim_sign !== held_sign || trim_done !== 1'b1
            || test_mode !== 1'b0 || half_step !== 1'b0)
            fail(name, "code or mode changed with the clock stopped");
        clock_on = 1'b1;
        repeat (20) @(negedge clk);
        if (trim_code !== held_code || trim_sign !== held_sign || trim_done !== 1'b1
            || test_mode !== 1'b0 || half_step !== 1'b0 || x1_reset !== 1'b0 || strobe !== 1'b0)
            fail(name, "code or mode changed after the search");
    endtask

    // null shift in steps and latch offset of each variant
    function automatic real variant_null(input int variant);
        case (variant)
            1:       return 0.3;
            2:       return -0.3;
            3:       return 0.2;
            4:       return -0.2;
            default: return 0.0;
        endcase
    endfunction

    function automatic real variant_latch(input int variant);
        case (variant)
            3:       return LATCH_OFFSET;
            4:       return -LATCH_OFFSET;
            default: return 0.0;
        endcase
    endfunction

    // every case without and with a null shift and latch offset
    task automatic run_case(input string name, input real offset_steps);
        for (int variant = 0; variant < VARIANTS; variant++)
            run_search($sformatf("%s variant %0d", name, variant), offset_steps * STEP,
                       variant_null(variant) * STEP, variant_latch(variant), 1'b0);
    endtask

    real fixed_steps [] = '{0.0, 0.4, -0.4, 0.6, -0.6, 1.0, -1.0, 100.55, -100.55,
                            127.5, -127.5, 128.0, -128.0, 254.6, -254.6, 255.0, -255.0,
                            255.4, -255.4, 255.6, -255.6, 300.0, -300.0, 1000.0, -1000.0};
    // MSB transition
    real msb_steps [] = '{127.4, -127.4, 127.6, -127.6, 128.4, -128.4, 128.6, -128.6};

    int  seed = 1;
    real random_steps;

    initial begin
        rst_n      = 1'b0;
        trim_start = 1'b0;
        code_load  = 1'b0;
        code_in    = 9'd0;
        cmp        = 1'b0;
        offset       = 0.0;
        null_shift   = 0.0;
        latch_offset = 0.0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        foreach (fixed_steps[i])
            run_case($sformatf("offset %.2f steps", fixed_steps[i]), fixed_steps[i]);
        foreach (msb_steps[i])
            run_case($sformatf("MSB transition %.2f steps", msb_steps[i]), msb_steps[i]);

        // a second start inside a search is ignored
        run_search("start inside a search, offset 37.2 steps", 37.2 * STEP, 0.0, 0.0, 1'b1);
        run_search("start inside a search, offset -200.3 steps", -200.3 * STEP, 0.0, 0.0, 1'b1);

        // uniform over 270 steps either way, so some lie beyond full scale
        for (int i = 0; i < RANDOM_CASES; i++) begin
            random_steps = 270.0 * $itor($random(seed)) / 2147483648.0;
            run_case($sformatf("random %0d offset %.3f steps", i, random_steps), random_steps);
        end

        $display("%0d searches run", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
