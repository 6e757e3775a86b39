// The correction engine on the lines of a file, for the benches (doc/benches.md).
`timescale 1ns/1ps
module corr_file_tb;
`include "gadring_params.svh"
    logic        [11:0] n, s;
    logic signed [19:0] trim_offset;
    logic signed [15:0] trim_slope;
    logic        [11:0] trim_code_s;
    logic signed [15:0] trim_curv, trim_sup_a, trim_sup_b;
    wire  signed [15:0] temp;
    wire         [14:0] gain;
    wire                done, const_ok;
    logic        [14:0] gain_ok;              // the gain, taken when the constants are final
    always @(posedge const_ok) gain_ok = gain;
    logic               clk = 1'b0, rst_n = 1'b0;

    always #5 clk = ~clk;                         // the engine's clock (the zring's, in the product)

    gadring_engine #(.S_NOM(S_NOM), .N_NOM(N_NOM), .G_Q(G_Q), .S_FLOOR(S_FLOOR),
                     .A_T(A_T_Q), .A_TT(A_TT_Q), .A_Z(A_Z_Q)) engine (
        .ck(clk), .rst_n(rst_n), .hard_rst_n(1'b1), .trim_offset(trim_offset), .trim_slope(trim_slope),
        .trim_code_s(trim_code_s), .trim_curv(trim_curv), .trim_sup_a(trim_sup_a), .trim_sup_b(trim_sup_b),
        .counts_ok(1'b1), .n(n), .s(s), .gain(gain), .const_ok(const_ok), .done(done), .temp(temp));

    initial begin : run
        string inname, outname, line;
        int fin, fout, got, count;
        longint vn, vs, voff, vslope, vcode, vcurv, va, vb;
        if (!$value$plusargs("in=%s", inname) || !$value$plusargs("out=%s", outname)) begin
            $display("corr_file_tb: needs +in=FILE and +out=FILE");
            $fatal(1);
        end
        fin = $fopen(inname, "r");
        if (fin == 0) begin $display("corr_file_tb: cannot read %s", inname); $fatal(1); end
        fout = $fopen(outname, "w");
        if (fout == 0) begin $display("corr_file_tb: cannot write %s", outname); $fatal(1); end
        count = 0;
        while (!$feof(fin)) begin
            line = "";
            if ($fgets(line, fin) == 0) break;
            if (line.len() == 0 || line == "\n") continue;
            got = $sscanf(line, "%d %d %d %d %d %d %d %d", vn, vs, voff, vslope, vcode, vcurv, va, vb);
            if (got != 8 || vn < 0 || vn > 4095 || vs < 0 || vs > 4095 || vcode < 0 || vcode > 4095 ||
                voff < -524288 || voff > 524287 || vslope < -32768 || vslope > 32767 ||
                vcurv < -32768 || vcurv > 32767 || va < -32768 || va > 32767 || vb < -32768 || vb > 32767) begin
                $display("corr_file_tb: bad line %0d: %s", count + 1, line);
                $fatal(1);
            end
            n = vn; s = vs; trim_offset = voff; trim_slope = vslope; trim_code_s = vcode;
            trim_curv = vcurv; trim_sup_a = va; trim_sup_b = vb;
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            repeat (100) @(negedge clk);          // the gain and the reading take 76 at most
            if (done !== 1'b1) begin $display("corr_file_tb: no result after 100 clocks at line %0d", count + 1); $fatal(1); end
            $fdisplay(fout, "%0d %0d", temp, gain_ok);
            count++;
        end
        $fclose(fin);
        $fclose(fout);
        $display("corr_file_tb: %0d lines", count);
        $finish;
    end
endmodule
