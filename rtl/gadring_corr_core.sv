// Gadring correction arithmetic, combinational, with its constants as parameters.
// gadring_ctrl and the benches' harness (tb/corr_file_tb.sv) build it with the constants of
// gadring_params.svh and gadring_proc's gain; the logic bench also builds it with other constants
// to test every branch. Fixed point (all shifts arithmetic, i.e. floor):
//
//   d    = (n << 6) + ((trim_slope * s) >>> 6) + ((Q_Q * (s - S_NOM)^2) >>> 14)   LSB 2^-6 count
//   num  = trim_offset - d                                                         LSB 2^-6 count
//   x    = (num << 10) / n, truncated toward zero                                  LSB 2^-16
//   xg   = x * gain >> 14 in magnitude, x's sign (gain: gadring_proc, LSB 2^-14)   LSB 2^-16
//   t    = 27*128 + ((G_Q * xg) >>> 17) + ((H_Q * xg * xg) >>> 33)                 LSB 2^-7 C
//   temp = t saturated to signed 16 bits; n == 0 gives +32767 if num > 0, -32768 if num < 0
//          and 27 C (3456) if num == 0.
//
// Exact for every 12-bit n, s, every pin value and every gain from 0.5 to 2 (2^13 to 2^15 - 1).
// To keep the divider and the squarer small, |x| is clamped to 2^(KC+1), where KC (from G_Q and
// H_Q at elaboration) is the least power of two beyond which t saturates on the same side for
// every larger |xg|: a clamped |x| still gives |xg| >= 2^KC at the least gain, so the clamp never
// changes temp.
`timescale 1ns/1ps
module gadring_corr_core #(
    parameter int S_NOM = 1000,    // supply code where the Q term is zero
    parameter int Q_Q   = 0,       // signed 16 bits, LSB 2^-20 count per S^2
    parameter int G_Q   = 102400,  // signed 24 bits, LSB 2^-8 C
    parameter int H_Q   = 0        // signed 24 bits, LSB 2^-8 C
) (
    input  logic        [11:0] n,            // tring count, unsigned
    input  logic        [11:0] s,            // supply code, unsigned
    input  logic signed [19:0] trim_offset,  // C27, LSB 2^-6 count
    input  logic signed [15:0] trim_slope,   // k, LSB 2^-12 count per S LSB
    input  logic        [14:0] gain,         // process gain, LSB 2^-14 (gadring_proc: 0.5 to 2)
    output logic signed [15:0] temp          // LSB 2^-7 C
);
    // |num| < 2^19 + 2^18 + 2^21 + 2^25 < 2^26 for any pins and |Q_Q| <= 2^15.
    localparam int MB = 26;
    localparam int AB = MB + 10;   // bits of |num| << 10

    // Least k such that for every |x| >= 2^k the polynomial saturates on one side (the floors of
    // the two shifts move t by less than 2; 36230 > 32768 + 3456 + 2). AB if no clamp is needed.
    function automatic int clamp_bits(input int g, input int h, input int max_bits);
        logic signed [127:0] ag, ah, u, lhs, rhs;
        int found;
        ag = (g < 0) ? -g : g;
        ah = (h < 0) ? -h : h;
        found = max_bits;
        if (g == 0 && h == 0) found = 0;
        else begin
            for (int k = max_bits - 1; k >= 0; k--) begin
                u = 128'sd1 <<< k;
                if (h != 0) begin
                    lhs = ah * u * u;
                    rhs = ((ag * u) <<< 16) + (128'sd36230 <<< 33);
                end else begin
                    lhs = ag * u;
                    rhs = 128'sd36230 <<< 17;
                end
                if (lhs > rhs) found = k;   // holds for all larger k too
            end
        end
        return found;
    endfunction

    localparam int KC = clamp_bits(G_Q, H_Q, AB);  // |xg| >= 2^KC saturates
    localparam int KQ = (KC < AB) ? KC + 1 : AB;   // |x| <= 2^KQ (|x| < 2^AB always)
    localparam int XB = KQ + 3;                    // signed bits of xg (gain under 2)
    localparam int TW = 2 * XB + 28;               // polynomial width: 24-bit constant times xg^2

    function automatic logic signed [15:0] correct(
            input logic [11:0] n, input logic [11:0] s,
            input logic signed [19:0] trim_offset, input logic signed [15:0] trim_slope,
            input logic [14:0] gain);
        logic signed [28:0]   sl;      // trim_slope * s, LSB 2^-12 count
        logic signed [13:0]   ds;      // s - S_NOM
        logic signed [27:0]   sq;      // (s - S_NOM)^2
        logic signed [47:0]   qt;      // Q_Q * (s - S_NOM)^2, LSB 2^-20 count
        logic signed [47:0]   d, num;  // LSB 2^-6 count
        logic                 neg;
        logic        [MB-1:0] mag;     // |num|
        logic        [AB-1:0] a;       // |num| << 10
        logic        [AB:0]   hi;      // a >> KQ: the quotient reaches 2^KQ iff hi >= n
        logic                 big;
        logic        [11:0]   rem;
        logic        [12:0]   r;
        logic        [KQ:0]   q;       // |x|, LSB 2^-16
        logic        [KQ+15:0] qg;     // |x| * gain, LSB 2^-30
        logic        [XB-2:0] m;       // |xg|, LSB 2^-16
        logic signed [TW-1:0] gq, hq, gx, t;
        logic        [2*XB-3:0] mm;    // |xg|^2

        logic signed [15:0] temp;
        // D and the numerator
        sl  = trim_slope * $signed({1'b0, s});
        ds  = $signed({2'b00, s}) - 14'(S_NOM);
        sq  = ds * ds;
        qt  = 48'(Q_Q);
        qt  = qt * sq;
        d   = $signed({30'd0, n, 6'd0});
        d   = d + (48'(sl) >>> 6) + (qt >>> 14);
        num = 48'(trim_offset) - d;
        neg = num[47];
        mag = MB'(neg ? -num : num);
        a   = {mag, 10'd0};

        // |x| = a / n, restoring division with KQ quotient bits; clamped at 2^KQ
        hi  = (AB + 1)'(a) >> KQ;
        big = (hi >= (AB + 1)'(n));
        rem = hi[11:0];
        q   = '0;
        for (int i = KQ - 1; i >= 0; i--) begin
            r = {rem, a[i]};
            if (r >= {1'b0, n}) begin
                r    = r - {1'b0, n};
                q[i] = 1'b1;
            end
            rem = r[11:0];
        end
        if (big) q = (KQ + 1)'(1) << KQ;

        // the process gain, on the magnitude
        qg = q * gain;
        m  = qg[KQ+15:14];

        // t = 27 C + G xg + H xg^2, with xg = +-m
        mm = m * m;
        gq = TW'(G_Q);
        gq = gq * $signed({1'b0, m});
        hq = TW'(H_Q);
        hq = hq * $signed({1'b0, mm});
        gx = neg ? -gq : gq;
        t  = TW'(27 * 128) + (gx >>> 17) + (hq >>> 33);

        if (n == 12'd0)
            temp = (num == 48'sd0) ? 16'sd3456 : (neg ? -16'sd32768 : 16'sd32767);
        else if (t > TW'(32767))
            temp = 16'sd32767;
        else if (t < -TW'(32768))
            temp = -16'sd32768;
        else
            temp = 16'(t);
        return temp;
    endfunction

    assign temp = correct(n, s, trim_offset, trim_slope, gain);
endmodule
