* The cells of bench lane_sign
* clk_buf, extracted by the project
* pi_slice, extracted by the project
