// Logic bench of gadring_ctrl driven by the real-number ring model (doc/benches.md).
`timescale 1ns/1fs
module gadring_model_logic_tb;
`include "gadring_params.svh"

    logic        clk = 1'b0, rst_n = 1'b1, en = 1'b0, start = 1'b0;
    logic [19:0] trim_offset = TRIM_OFFSET_NOM;
    logic [15:0] trim_slope = TRIM_SLOPE_NOM;
    logic [11:0] trim_code_s = TRIM_CODE_S_NOM;
    logic [15:0] trim_curv = TRIM_CURV_NOM, trim_sup_a = TRIM_SUP_A_NOM, trim_sup_b = TRIM_SUP_B_NOM;
    wire         t_clk, z_clk, en_t, en_z, valid, ovf, sovf, timeout;
    wire  [11:0] code_n, code_s;
    wire  [15:0] temp;
    real         temp_c = 27.0, vdd = 1.2;

    always #500 clk = ~clk;                       // 1 MHz bench clock

    gadring_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .t_clk(t_clk), .z_clk(z_clk),
        .trim_offset(trim_offset), .trim_slope(trim_slope), .trim_code_s(trim_code_s),
        .trim_curv(trim_curv), .trim_sup_a(trim_sup_a), .trim_sup_b(trim_sup_b),
        .en_t(en_t), .en_z(en_z),
        .code_n(code_n), .code_s(code_s), .temp(temp), .valid(valid), .ovf(ovf), .sovf(sovf),
        .timeout(timeout));

    gadring_rings rings (.en_t(en_t), .en_z(en_z), .temp_c(temp_c), .vdd(vdd), .t_clk(t_clk), .z_clk(z_clk));

    int passed = 0, failed = 0;
    task automatic report(input bit ok, input string name, input string why);
        if (ok) begin passed++; $display("PASS %s: %s", name, why); end
        else    begin failed++; $display("FAIL %s: %s", name, why); end
    endtask

    // ---------------------------------------------------------------- x and z on any output
    int samples = 0, unknown = 0;
    realtime first_unknown = -1.0;
    bit watching = 1'b0;
    always @(posedge clk or negedge clk) if (watching) begin
        samples++;
        if (^{en_t, en_z, code_n, code_s, temp, valid, ovf, sovf, timeout} === 1'bx) begin   // any bit x or z
            unknown++;
            if (first_unknown < 0.0) first_unknown = $realtime;
        end
    end

    int valids = 0, timeouts = 0;
    always @(posedge valid) valids++;
    always @(posedge timeout) timeouts++;

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // waits for valid or timeout, at most 25 us; returns 1 on valid
    task automatic wait_result(output bit got);
        got = 1'b0;
        fork : w
            begin @(posedge valid); got = 1'b1; disable w; end
            begin @(posedge timeout); disable w; end
            begin #25000; disable w; end
        join
    endtask

    bit got;
    int v0;
    real reading;
    real temps [4] = '{-20.0, 27.0, 60.0, 105.0};

    initial begin
        #10 rst_n = 1'b0;                         // power-on reset, asserted before the first clk edge
        watching = 1'b1;                          // every clk edge from here on
        #690 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // two conversions in continuous mode (start held high)
        en = 1'b1;
        @(negedge clk) start = 1'b1;
        wait_result(got);
        v0 = valids;
        wait_result(got);
        report(valids == 2 && timeouts == 0, "two_conversions",
               $sformatf("valid %0d times, timeout %0d, N=%0d S=%0d", valids, timeouts, code_n, code_s));
        @(negedge clk) start = 1'b0;
        wait (!en_z);
        repeat (2) @(posedge clk);

        // reset mid-conversion: everything stops at once, nothing valid until a new start
        v0 = valids;
        pulse_start();
        #8000 rst_n = 1'b0;
        #300;
        report(!en_t && !en_z && !valid, "reset_stops_at_once",
               $sformatf("en_t %b en_z %b valid %b 0.3 us after rst_n fell", en_t, en_z, valid));
        #1000 rst_n = 1'b1;
        #25000;
        report(valids == v0 && !en_t && !en_z, "idle_after_reset",
               $sformatf("%0d valid since the aborted start, rings %b%b", valids - v0, en_t, en_z));
        pulse_start();
        wait_result(got);
        report(got, "conversion_after_reset", $sformatf("valid %b, N=%0d S=%0d", got, code_n, code_s));
        watching = 1'b0;
        report(unknown == 0, "no_unknown_outputs",
               $sformatf("%0d of %0d clk edges with x or z on an output (the first at %0.1f ns; -1: none)",
                         unknown, samples, first_unknown));
        wait (!en_z);

        // readings against the model's own temperature, nominal trims
        foreach (temps[i]) begin
            temp_c = temps[i];
            repeat (2) @(posedge clk);
            pulse_start();
            wait_result(got);
            reading = $itor($signed(temp)) / 128.0;
            report(got && reading - temp_c <= 4.0 && temp_c - reading <= 4.0,
                   $sformatf("reading_%0d_c", $rtoi(temp_c)),
                   $sformatf("valid %b, read %0.3f C at %0.1f C (N=%0d S=%0d)", got, reading, temp_c, code_n, code_s));
            wait (!en_z);
        end

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
