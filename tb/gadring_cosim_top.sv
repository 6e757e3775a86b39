// gadring_ctrl as the co-simulated conversions run it (ngspice d_cosim), its trim pins tied.
`timescale 1ns/1ps
module gadring_cosim_top #(
    parameter int TRIM_OFFSET = 0,   // C27, LSB 2^-6 count (benches/bench.tcl sets it with iverilog -P)
    parameter int TRIM_SLOPE  = 0,   // k, LSB 2^-12 count per supply-code LSB
    parameter int TRIM_CODE_S = 0,   // S27, the process register
    parameter int TRIM_CURV   = 0,   // QD, LSB 2^-20 count per supply-code LSB^2
    parameter int TRIM_SUP_A  = 0,   // A, LSB 2^-22 per supply-code LSB
    parameter int TRIM_SUP_B  = 0    // B, LSB 2^-22 per supply-code LSB per unit of z
) (
    input clk, input rst_n, input en, input start, input t_clk, input z_clk,
    output en_t, output en_z, output valid, output timeout
);
    wire [11:0] code_n, code_s;
    wire signed [15:0] temp;
    wire ovf, sovf;
    localparam logic signed [19:0] OFFSET = TRIM_OFFSET;
    localparam logic signed [15:0] SLOPE  = TRIM_SLOPE;
    localparam logic        [11:0] CODE_S = TRIM_CODE_S;
    localparam logic signed [15:0] CURV   = TRIM_CURV;
    localparam logic signed [15:0] SUP_A  = TRIM_SUP_A;
    localparam logic signed [15:0] SUP_B  = TRIM_SUP_B;
    gadring_ctrl u_ctrl (.clk(clk), .rst_n(rst_n), .en(en), .start(start), .t_clk(t_clk), .z_clk(z_clk),
                         .trim_offset(OFFSET), .trim_slope(SLOPE), .trim_code_s(CODE_S),
                         .trim_curv(CURV), .trim_sup_a(SUP_A), .trim_sup_b(SUP_B),
                         .en_t(en_t), .en_z(en_z), .code_n(code_n), .code_s(code_s), .temp(temp),
                         .valid(valid), .ovf(ovf), .sovf(sovf), .timeout(timeout));
    // each result with its time, for the bench's log
    always @(posedge start) $strobe("cosim_start t_ns=%0.4f", $realtime);
    always @(posedge valid) $strobe("cosim_valid t_ns=%0.4f code_n=%0d code_s=%0d temp=%0d ovf=%0d sovf=%0d",
                                    $realtime, code_n, code_s, temp, ovf, sovf);
    always @(posedge timeout) $strobe("cosim_timeout t_ns=%0.4f", $realtime);
endmodule
