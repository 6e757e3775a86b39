// Gadring process gain: the reading's gain from the process register, from the three trim pins alone.
//
// The production conversion at 27 C, 1.2 V stores its supply code S27 (trim_code_s); with the
// other two pins it gives that die's tring count N27 there, and the two rings' codes there tell its
// process (doc/process.md). Integer arithmetic (all shifts arithmetic, i.e. floor):
//
//   trim_code_s < S_FLOOR (an unfused die): gain = 2^14, exactly 1. Otherwise, with S27 = trim_code_s:
//   sl   = trim_slope * S27                                         LSB 2^-12 count
//   sq   = (S27 - S_NOM)^2
//   qt   = Q_Q * (sq >> 7)                                          LSB 2^-13 count
//   n27  = trim_offset - (sl >>> 6) - (qt >>> 7)                    LSB 2^-6 count: D(N27, S27) = C27
//   nq   = n27 clamped to 0 .. 2^18 - 1, >> 2                        LSB 2^-4 count
//   u    = nq * S27
//   p_t  = (((u >> 11) * PT_Q) >>> 18) - 2^12, clamped to +-2^10     LSB 2^-12: N27 S27 / (N_NOM S_NOM) - 1,
//                                                                   the tring's f_T at the trim against typical's
//   p_z  = ((S27 * PZ_Q) >>> 14) - 2^12, clamped to +-2^10           LSB 2^-12: S27 / S_NOM - 1, f_Z's
//   g    = 2^14 + ((A_T * p_t) >>> 10) + ((A_TT * (p_t^2 >> 6)) >>> 16) + ((A_Z * p_z) >>> 10)
//   gain = g clamped to 2^13 .. 2^15 - 1                             LSB 2^-14 (0.5 to 2)
//   with PT_Q = 2^41 / (16 N_NOM S_NOM) and PZ_Q = 2^26 / S_NOM, rounded.
//
// The clamps bound the gain for any pin value; a real die sits far inside them (p_t within +-10 % at
// the slow and fast corners). Sequential, on clk: load starts it; ten steps, one product a step on
// one 18 x 18 multiplier, then done rises and gain holds until the next load. The pins must hold
// from load to done: gadring_ctrl gives it the pins that it sampled at cycle 0 and loads it at the
// end of cycle 1, so the gain is ready by cycle 12, while the rings count.
`timescale 1ns/1ps
module gadring_proc #(
    parameter int S_NOM   = 1000,   // supply code where the Q term is zero; p_z's reference
    parameter int N_NOM   = 2000,   // with S_NOM, p_t's reference: typical's N27 S27 = N_NOM S_NOM
    parameter int Q_Q     = 0,      // signed 16 bits, LSB 2^-20 count per S^2 (as in D)
    parameter int S_FLOOR = 512,    // least valid trim_code_s
    parameter int A_T     = 0,      // signed 18 bits, LSB 2^-12: gain per unit p_t
    parameter int A_TT    = 0,      // signed 18 bits, LSB 2^-12: gain per unit p_t^2
    parameter int A_Z     = 0       // signed 18 bits, LSB 2^-12: gain per unit p_z
) (
    input  logic               clk,
    input  logic               rst_n,        // asynchronous: gain 1, idle
    input  logic               load,         // starts
    input  logic signed [19:0] trim_offset,  // C27, LSB 2^-6 count         (held from load to done)
    input  logic signed [15:0] trim_slope,   // k, LSB 2^-12 count per S LSB
    input  logic        [11:0] trim_code_s,  // S27, the process register
    output logic               done,         // gain is final
    output logic        [14:0] gain          // LSB 2^-14, unsigned
);
    localparam longint NS16 = 16 * longint'(N_NOM) * longint'(S_NOM);
    localparam longint PT_Q = ((longint'(1) <<< 41) + NS16 / 2) / NS16;
    localparam longint PZ_Q = ((longint'(1) <<< 26) + S_NOM / 2) / S_NOM;
    localparam int P_LIM = 1 << 10;
    // every operand below fits the multiplier's 18 signed bits for PT_Q and PZ_Q under 2^17, that
    // is for N_NOM S_NOM over 2^20 and S_NOM over 512
    if (PT_Q >= (longint'(1) <<< 17) || PZ_Q >= (longint'(1) <<< 17))
        $error("gadring_proc: N_NOM S_NOM must exceed 2^20 and S_NOM 512");

    logic signed [19:0] off;
    logic signed [15:0] slope;
    logic        [11:0] s27;
    assign off   = trim_offset;
    assign slope = trim_slope;
    assign s27   = trim_code_s;
    logic        [3:0]  step;           // 1 to 10 while running, 0 idle
    logic signed [26:0] n27;            // LSB 2^-6 count, built up in steps 1 and 3
    logic        [27:0] t;              // sq (step 2), u (step 4), p_t^2 (step 7)
    logic signed [11:0] pt, pz;         // LSB 2^-12
    logic signed [20:0] g;              // LSB 2^-14, accumulated in steps 8 to 10
    logic signed [17:0] ma, mb;         // the multiplier's operands this step
    logic signed [35:0] mp;

    // p_t and p_z clamped from a wider value
    function automatic logic signed [11:0] clamp_p(input logic signed [35:0] v);
        if (v > P_LIM) return 12'(P_LIM);
        if (v < -P_LIM) return -12'(P_LIM);
        return 12'(v);
    endfunction

    logic [15:0] nq;                    // n27 clamped, LSB 2^-4 count
    logic [16:0] t_sq, t_u, t_pp;       // sq >> 7, u >> 11, p_t^2 >> 6
    assign nq   = (n27 < 0) ? 16'd0 : (n27 > 27'sd262143) ? 16'hffff : 16'(n27 >>> 2);
    assign t_sq = t[23:7];
    assign t_u  = t[27:11];
    assign t_pp = t[22:6];

    always_comb
        case (step)
            4'd1:    begin ma = 18'(slope);                         mb = $signed({6'd0, s27}); end
            4'd2:    begin ma = $signed({6'd0, s27}) - 18'(S_NOM);   mb = ma; end
            4'd3:    begin ma = 18'(Q_Q);                           mb = $signed({1'b0, t_sq}); end
            4'd4:    begin ma = $signed({2'b00, nq});               mb = $signed({6'd0, s27}); end
            4'd5:    begin ma = $signed({1'b0, t_u});              mb = 18'(PT_Q); end
            4'd6:    begin ma = $signed({6'd0, s27});               mb = 18'(PZ_Q); end
            4'd7:    begin ma = 18'(pt);                            mb = 18'(pt); end
            4'd8:    begin ma = 18'(A_T);                           mb = 18'(pt); end
            4'd9:    begin ma = 18'(A_TT);                          mb = $signed({1'b0, t_pp}); end
            4'd10:   begin ma = 18'(A_Z);                           mb = 18'(pz); end
            default: begin ma = '0;                                 mb = '0; end
        endcase
    assign mp = ma * mb;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= '0;
            n27 <= '0; t <= '0; pt <= '0; pz <= '0; g <= '0;
            gain <= 15'd16384;
            done <= 1'b0;
        end else if (load) begin
            step  <= 4'd1;
            gain  <= 15'd16384;
            done  <= 1'b0;
        end else if (step != 4'd0) begin
            step <= step + 4'd1;
            case (step)
                4'd1: begin
                    if (s27 < 12'(S_FLOOR)) begin          // unfused: gain 1, stop here
                        step <= 4'd0;
                        done <= 1'b1;
                    end
                    n27 <= 27'(off) - 27'(mp >>> 6);
                end
                4'd2:  t   <= 28'(mp);                     // sq
                4'd3:  n27 <= n27 - 27'(mp >>> 7);
                4'd4:  t   <= 28'(mp);                     // u
                4'd5:  pt  <= clamp_p((mp >>> 18) - 36'sd4096);
                4'd6:  pz  <= clamp_p((mp >>> 14) - 36'sd4096);
                4'd7:  t   <= 28'(mp);                     // p_t^2
                4'd8:  g   <= 21'sd16384 + 21'(mp >>> 10);
                4'd9:  g   <= g + 21'(mp >>> 16);
                default: begin                             // 10: the last term, clamped
                    step <= 4'd0;
                    done <= 1'b1;
                    if (g + 21'(mp >>> 10) < 21'sd8192)       gain <= 15'd8192;
                    else if (g + 21'(mp >>> 10) > 21'sd32767) gain <= 15'd32767;
                    else                                      gain <= 15'(g + 21'(mp >>> 10));
                end
            endcase
        end
endmodule
