// signals of trim_ctrl and its instance, shared by the logic benches
    logic       clk;
    logic       rst_n;
    logic       trim_start;
    logic       code_load;
    logic [8:0] code_in;
    logic       cmp;
    logic       test_mode;
    logic       x1_reset;
    logic       strobe;
    logic       half_step;
    logic       trim_done;
    logic       trim_sign;
    logic [7:0] trim_code;

    trim_ctrl dut (.*);
