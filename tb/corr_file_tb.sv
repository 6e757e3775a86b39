// Harness for the benches: runs gadring_corr on each line of +in=FILE ("n s trim_offset trim_slope",
// decimal pin codes) and writes one line per input to +out=FILE: the signed integer on temp
// (LSB 2^-7 C). Stops with an error message, and no $finish, on a missing file or a bad line.
`timescale 1ns/1ps
module corr_file_tb;
    logic        [11:0] n, s;
    logic signed [19:0] trim_offset;
    logic signed [15:0] trim_slope;
    wire  signed [15:0] temp;

    gadring_corr dut (.n(n), .s(s), .trim_offset(trim_offset), .trim_slope(trim_slope), .temp(temp));

    initial begin : run
        string inname, outname, line;
        int fin, fout, got, count;
        longint vn, vs, voff, vslope;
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
            got = $sscanf(line, "%d %d %d %d", vn, vs, voff, vslope);
            if (got != 4 || vn < 0 || vn > 4095 || vs < 0 || vs > 4095 ||
                voff < -524288 || voff > 524287 || vslope < -32768 || vslope > 32767) begin
                $display("corr_file_tb: bad line %0d: %s", count + 1, line);
                $fatal(1);
            end
            n = vn; s = vs; trim_offset = voff; trim_slope = vslope;
            #1;
            $fdisplay(fout, "%0d", temp);
            count++;
        end
        $fclose(fin);
        $fclose(fout);
        $display("corr_file_tb: %0d lines", count);
        $finish;
    end
endmodule
