`timescale 1ns / 1ns

// This controller runs the offset trim search of the input OTA from the tester's clock.
// A rising trim_start enters test mode for nine decisions of 16 cycles, each with 2 cycles of x1
// reset, 13 of integration and a latch strobe in the last cycle, whose cmp is taken at the edge
// that ends it. The first decision, at code zero, sets the sign, and the next eight set the
// magnitude from the MSB down with the half step on.
module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       code_load,
    input  logic [8:0] code_in,      // sign, then magnitude
    input  logic       cmp,
    output logic       test_mode,
    output logic       x1_reset,
    output logic       strobe,
    output logic       half_step,
    output logic       trim_done,
    output logic       trim_sign,
    output logic [7:0] trim_code
);

    logic [1:0] reset_sync;   // asynchronous assert, release on clk
    logic       reset_n;
    logic [1:0] start_sync;   // two-flop synchroniser
    logic       start_last;
    logic [1:0] load_sync;    // two-flop synchroniser
    logic       load_last;
    logic [3:0] cycle;        // cycle within a decision
    logic [7:0] trial;        // bit under test, zero in the sign decision
    logic       start_edge;
    logic       load_edge;
    logic       decision_end;
    logic [7:0] kept_code;

    assign reset_n      = reset_sync[1];
    assign start_edge   = start_sync[1] & ~start_last;
    assign load_edge    = load_sync[1] & ~load_last;
    assign decision_end = (cycle == 4'd15);

    // The sign is the first cmp, so a bit stays while cmp still equals it.
    assign kept_code = (cmp == trim_sign) ? trim_code : (trim_code & ~trial);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            // A start high through reset is no edge, so a start pin left high runs no search.
            start_sync <= 2'b11;
            start_last <= 1'b1;
            load_sync  <= 2'b00;
            load_last  <= 1'b0;
            cycle      <= 4'd0;
            trial      <= 8'd0;
            test_mode  <= 1'b0;
            x1_reset   <= 1'b0;
            strobe     <= 1'b0;
            half_step  <= 1'b0;
            trim_done  <= 1'b0;
            trim_sign  <= 1'b0;
            trim_code  <= 8'd0;
        end else begin
            start_sync <= {start_sync[0], trim_start};
            start_last <= start_sync[1];
            load_sync  <= {load_sync[0], code_load};
            load_last  <= load_sync[1];

            if (!test_mode) begin
                // A start during a search is ignored, and a start beats a load at the same edge.
                if (start_edge) begin
                    test_mode <= 1'b1;
                    trim_done <= 1'b0;
                    trim_sign <= 1'b0;
                    trim_code <= 8'd0;
                    trial     <= 8'd0;
                    cycle     <= 4'd0;
                    x1_reset  <= 1'b1;
                    strobe    <= 1'b0;
                    half_step <= 1'b0;
                end else if (load_edge) begin
                    // trim_done marks a searched code only
                    trim_done <= 1'b0;
                    trim_sign <= code_in[8];
                    trim_code <= code_in[7:0];
                end
            end else begin
                // A load during a search is ignored.
                cycle    <= cycle + 4'd1;
                x1_reset <= (cycle == 4'd15) || (cycle == 4'd0);
                strobe   <= (cycle == 4'd14);

                if (decision_end) begin
                    if (trial == 8'd0) begin
                        // sign decision
                        trim_sign <= cmp;
                        trim_code <= 8'h80;
                        trial     <= 8'h80;
                        half_step <= 1'b1;
                    end else begin
                        // keep or clear the trial bit, then set the next one
                        trim_code <= kept_code | (trial >> 1);
                        trial     <= trial >> 1;
                    end

                    if (trial == 8'h01) begin
                        test_mode <= 1'b0;
                        x1_reset  <= 1'b0;
                        half_step <= 1'b0;
                        trim_done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
