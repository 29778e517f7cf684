`timescale 1ns / 1ns

// Port vectors for ngspice d_cosim, which takes one input and one output vector.
// The system bench runs a search only, so the code load is tied off.
module trim_ctrl_cosim (
    input  logic [3:0]  inputs,
    output logic [13:0] outputs
);

    trim_ctrl trim (
        .clk        (inputs[0]),
        .rst_n      (inputs[1]),
        .trim_start (inputs[2]),
        .code_load  (1'b0),
        .code_in    (9'd0),
        .cmp        (inputs[3]),
        .test_mode  (outputs[0]),
        .x1_reset   (outputs[1]),
        .strobe     (outputs[2]),
        .half_step  (outputs[3]),
        .trim_done  (outputs[4]),
        .trim_sign  (outputs[5]),
        .trim_code  (outputs[13:6])
    );

endmodule
