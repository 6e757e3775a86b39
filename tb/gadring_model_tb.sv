// The model bench's harness: gadring_ctrl against the real-number ring model (doc/benches.md).
`timescale 1ns/1fs
module gadring_model_tb;
    logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0;
    logic        t_clk, z_clk, en_t, en_z, valid, ovf, sovf, timeout;
    logic [11:0] code_n, code_s;
    logic [15:0] temp;
    logic [19:0] trim_offset = '0;
    logic [15:0] trim_slope = '0;
    logic [11:0] trim_code_s = '0;
    logic [15:0] trim_curv = '0, trim_sup_a = '0, trim_sup_b = '0;
    real         temp_c = 27.0, vdd = 1.2;

    always #500 clk = ~clk;                       // 1 MHz bench clock, rising at 500 ns + k us

    gadring_ctrl u_ctrl (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .t_clk(t_clk), .z_clk(z_clk),
        .trim_offset(trim_offset), .trim_slope(trim_slope), .trim_code_s(trim_code_s),
        .trim_curv(trim_curv), .trim_sup_a(trim_sup_a), .trim_sup_b(trim_sup_b),
        .en_t(en_t), .en_z(en_z),
        .code_n(code_n), .code_s(code_s), .temp(temp), .valid(valid), .ovf(ovf), .sovf(sovf),
        .timeout(timeout)
    );

`include "gadring_model_fit.svh"

    integer    fd, got, off, slope, code, curv, sup_a, sup_b, lines = 0;
    real       t_in, v_in;
    realtime   t_start;

    initial begin
        fd = $fopen("model_in.txt", "r");
        if (fd == 0) begin
            $display("model_error no model_in.txt");
            $finish;
        end
        #700 rst_n = 1'b1;                        // released 0.2 us after the first clk edge
        repeat (2) @(posedge clk);                // the controller's reset synchroniser lets go
        forever begin
            got = $fscanf(fd, "%f %f %d %d %d %d %d %d\n", t_in, v_in, off, slope, code, curv, sup_a, sup_b);
            if (got != 8) break;
            lines++;
            temp_c = t_in;
            vdd = v_in;
            trim_offset = off[19:0];
            trim_slope = slope[15:0];
            trim_code_s = code[11:0];
            trim_curv = curv[15:0];
            trim_sup_a = sup_a[15:0];
            trim_sup_b = sup_b[15:0];
            en = 1'b1;
            @(negedge clk) start = 1'b1;          // from idle, as a host register would
            @(posedge clk) t_start = $realtime;
            @(negedge clk) start = 1'b0;
            fork : wait_result
                @(posedge valid) disable wait_result;
                @(posedge timeout) disable wait_result;
                #25000 disable wait_result;
            join
            if (valid === 1'b1)
                $display("model_result temp_c=%0.4f vdd=%0.4f code_n=%0d code_s=%0d temp=%0d ovf=%0d sovf=%0d time_ns=%0.3f",
                         temp_c, vdd, code_n, code_s, $signed(temp), ovf, sovf, $realtime - t_start);
            else
                $display("model_error no valid result at temp_c=%0.4f vdd=%0.4f (timeout=%0d)", temp_c, vdd, timeout);
            en = 1'b0;                            // idle between conversions: rings and bias off
            repeat (3) @(posedge clk);
        end
        $display("model_done lines=%0d", lines);
        $finish;
    end
endmodule
