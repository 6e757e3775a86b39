// Gadring correction engine: the process gain from the three trim pins, then the reading from the
// counts, on one sequential multiplier and one radix-4 divider, clocked by the zring's clock.
//
// It computes, bit for bit, the integer law below (all shifts arithmetic, i.e. floor):
//
//   Process gain, from the pins alone (while the rings count):
//   trim_code_s < S_FLOOR (an unfused die): gain = 2^14, exactly 1. Otherwise, with S27 = trim_code_s:
//   n27  = trim_offset - ((trim_slope * S27) >>> 6) - ((Q_Q * ((S27 - S_NOM)^2 >> 7)) >>> 7)
//   nq   = n27 clamped to 0 .. 2^18 - 1, >> 2
//   p_t  = (((nq * S27) >> 11) * PT_Q) >>> 18) - 2^12, clamped to +-2^10   LSB 2^-12
//   p_z  = ((S27 * PZ_Q) >>> 14) - 2^12, clamped to +-2^10                 LSB 2^-12
//   g    = 2^14 + ((A_T * p_t) >>> 10) + ((A_TT * (p_t^2 >> 6)) >>> 16) + ((A_Z * p_z) >>> 10)
//   gain = g clamped to 2^13 .. 2^15 - 1                                   LSB 2^-14 (0.5 to 2)
//   with PT_Q = 2^41 / (16 N_NOM S_NOM) and PZ_Q = 2^26 / S_NOM, rounded.
//
//   Reading, from the counts n and s:
//   num  = trim_offset - (n << 6) - ((trim_slope * s) >>> 6) - ((Q_Q * (s - S_NOM)^2) >>> 14)
//   n == 0: temp = 3456 (27 C) if num == 0, else +32767 or -32768 by num's sign
//   |num| >> 7 >= n (|x| >= 2): temp = +32767 or -32768 by num's sign
//   else q = (|num| << 10) / n (floor; LSB 2^-16), m = (q * gain) >> 14,
//        t = 3456 + ((+-G_Q * m) >>> 17) + ((H_Q * m^2) >>> 33), +- num's sign,
//        temp = t saturated to signed 16 bits (LSB 2^-7 C).
//
// That is the combinational correction that it replaces (gadring_proc and gadring_corr_core,
// commit 57524d4) wherever |x| < 2; there that one computed the polynomial up to its own clamp,
// and for the project's constants both saturate alike from x = 2 up to x = 26 at the greatest
// gain (G x + H x^2 stays above 256 C up to 52). A reading needs |x| < 1.
//
// Machine: a = A operand (signed), {ph, pl} = the product register; each multiply step adds
// a * (the low D = 10 bits of pl) to ph and shifts {ph, pl} right by D, so after c steps {ph, pl}
// holds the whole product of a and the c low digits of the value loaded into pl, and every floor
// above is a fixed slice of it. Each operation takes a load cycle (which also takes the previous
// product's result into x, the accumulator) and c multiply steps. The divider takes two quotient
// bits a step (multiples n, 2n, 3n), shifting the dividend out of pl's top and the quotient in at
// its bottom; while it runs, ph holds its remainder and a holds 3 n.
//
// Timing: after rst_n is released the gain takes 40 cycles, reading the pins, then parks the
// offset and the slope in x and a: the pins must hold for those 40 cycles (about 1.3 us at the
// slowest zring, 31 MHz) and are read no more. Once counts_ok is seen the reading takes 36 cycles:
// gadring_ctrl gives it the 1.5 us from the supply gate's end to its own sampling of done, which
// holds 46 cycles of a 30.7 MHz zring (a 14 us window), the counts' own 5 cycles included.
// x holds the reading after done until rst_n falls and rises again; the chip's reset
// (hard_rst_n) alone clears the datapath.
`timescale 1ns/1ps
module gadring_engine #(
    parameter int S_NOM   = 1000,    // supply code where the Q term is zero; p_z's reference
    parameter int N_NOM   = 2000,    // with S_NOM, p_t's reference
    parameter int Q_Q     = 0,       // signed 16 bits, LSB 2^-20 count per S^2
    parameter int G_Q     = 102400,  // |G_Q| < 2^18, LSB 2^-8 C
    parameter int H_Q     = 0,       // |H_Q| < 2^14, LSB 2^-8 C
    parameter int S_FLOOR = 512,     // least trim_code_s that is compensated
    parameter int A_T     = 0,       // signed 18 bits, LSB 2^-12: gain per unit p_t
    parameter int A_TT    = 0,       // signed 18 bits, LSB 2^-12: gain per unit p_t^2
    parameter int A_Z     = 0        // signed 18 bits, LSB 2^-12: gain per unit p_z
) (
    input  logic               ck,           // zring clock
    input  logic               rst_n,        // asynchronous clear; the gain starts on its release
    input  logic               hard_rst_n,   // the chip's reset: clears the datapath registers
    input  logic signed [19:0] trim_offset,  // C27, LSB 2^-6 count  (the three pins: read while the
    input  logic signed [15:0] trim_slope,   // k, LSB 2^-12 count per S LSB      gain is computed,
    input  logic        [11:0] trim_code_s,  // S27, the process register         then no more)
    input  logic               counts_ok,    // n and s are final (a level in ck's domain)
    input  logic        [11:0] n,            // tring count (held from counts_ok to done)
    input  logic        [11:0] s,            // supply code
    output logic        [14:0] gain,         // process gain, LSB 2^-14
    output logic               done,         // temp is final (set once until rst_n)
    output logic signed [15:0] temp          // LSB 2^-7 C, while done
);
    localparam int D  = 10;                  // multiplier digit: bits of pl taken a step
    localparam int WA = 19;                  // a, signed
    localparam int WB = 40;                  // pl
    localparam int WP = WA + 1 + WB;         // {ph, pl}

    localparam longint NS16 = 16 * longint'(N_NOM) * longint'(S_NOM);
    localparam longint PT_Q = ((longint'(1) <<< 41) + NS16 / 2) / NS16;
    localparam longint PZ_Q = ((longint'(1) <<< 26) + S_NOM / 2) / S_NOM;
    localparam int P_LIM = 1 << 10;
    // operand widths: every constant fits a's 20 signed bits
    if (PT_Q >= (longint'(1) <<< 17) || PZ_Q >= (longint'(1) <<< 17))
        $error("gadring_engine: N_NOM S_NOM must exceed 2^20 and S_NOM 512");
    if (G_Q >= (1 <<< 18) || G_Q <= -(1 <<< 18) || H_Q >= (1 <<< 14) || H_Q <= -(1 <<< 14))
        $error("gadring_engine: G_Q must lie within +-(2^18 - 1) and H_Q within +-(2^14 - 1)");
    if (Q_Q >= (1 <<< 15) || Q_Q < -(1 <<< 15))
        $error("gadring_engine: Q_Q must fit 16 signed bits");
    if (A_T >= (1 <<< 17) || A_T < -(1 <<< 17) || A_TT >= (1 <<< 17) || A_TT < -(1 <<< 17) ||
        A_Z >= (1 <<< 17) || A_Z < -(1 <<< 17))
        $error("gadring_engine: A_T, A_TT and A_Z must fit 18 signed bits");
    if (S_NOM < 0 || S_NOM > 4095)
        $error("gadring_engine: S_NOM must be a 12-bit code");

    // ------------------------------------------------------------------ state
    // st steps through the load cycles in this order; after each one that starts an operation,
    // run is set for its multiply (or divider) steps, and then st moves to the next load cycle.
    typedef enum logic [4:0] {
        L_P1, L_P2, L_P3, L_P3X, L_P4, L_P5, L_P6, L_P8, L_P9, L_P10, L_P11, L_P12, L_P13, L_PE,
        L_PG, L_PK, WAIT, L_C2, L_C3, L_C4, L_DV, L_C6, L_C7, L_C8, L_C9, L_CE, IDLE
    } state_t;
    state_t     st;
    logic       run;                          // multiply or divider steps under way
    logic [3:0] cnt;                          // steps left, less one
    logic       corr;                         // the reading's part (the gain is final)

    logic signed [WA-1:0] a;
    logic signed [WA:0]   ph;
    logic        [WB-1:0] pl;
    logic signed [26:0]   x;                  // accumulator: n27, g, num, m, t (each under 2^26)
    logic signed [11:0]   pv;                 // p_t, then p_z: gain's register until the gain is written
    assign pv = gain[11:0];
    logic                 neg;                // num < 0
    // while the divider runs, the multiplier is idle: ph holds the remainder and a holds 3 n
    logic        [11:0]   rem;
    logic        [13:0]   n3;
    assign rem = ph[11:0];
    assign n3  = a[13:0];

    // ------------------------------------------------------------------ datapath
    // the multiplier step
    logic        [D-1:0]  dig;
    logic signed [WA+D:0] psum;
    logic signed [WP-1:0] p;                  // {ph, pl}
    assign dig  = pl[D-1:0];
    assign psum = (WA+D+1)'(ph) + ($signed(a) * $signed({1'b0, dig}));
    assign p    = {ph, pl};

    // A product P of c digits is p >>> (WB - D c): p >>> 20 for c = 2, p >>> 10 for c = 3, p
    // itself for c = 4. Each floor(P / 2^sh) that the accumulator takes is p >>> 24, 34 or 37,
    // with pl's operand loaded shifted left (j), or with its low bits cleared where the law
    // truncates it first, or a's constant shifted left (H_Q << 4).
    logic signed [26:0] t24, t34, t37;
    assign t24 = 27'(p >>> 24);
    assign t34 = 27'(p >>> 34);
    assign t37 = 27'(p >>> 37);
    // a product (c = 2) as the next operand, its low bits cleared where the law truncates it:
    // (S27 - S_NOM)^2 >> 7, << 7; (u << 8) >> 19, << 19, that is u >> 11, << 19; (p_t^2 << 2)
    // >> 8, << 8, that is p_t^2 >> 6, << 8
    logic [35:0] pm, pmask;
    assign pmask = (st == L_P3) ? 36'h7f : (st == L_P5) ? 36'h7ffff : (st == L_P9) ? 36'hff : 36'h0;
    assign pm    = p[55:20] & ~pmask;

    // S27 while the gain is computed, then s; its distance from S_NOM
    logic        [11:0] sv;
    logic signed [13:0] ds;
    logic        [12:0] ads;
    assign sv  = corr ? s : trim_code_s;
    assign ds  = $signed({2'b00, sv}) - 14'(S_NOM);
    assign ads = 13'(ds < 0 ? -ds : ds);

    // n27 clamped to 0 .. 2^18 - 1, >> 2
    logic [15:0] nq;
    assign nq = x[26] ? 16'd0 : (x[25:18] != '0) ? 16'hffff : x[17:2];
    // p_t = P >>> 18 of (u >> 11) PT_Q (p >>> 37 with j = 19, c = 4), p_z = P >>> 14 of S27 PZ_Q
    // (p >>> 42 with j = 8, c = 2), each less 2^12 and clamped to +-2^10: both products are
    // positive, and within the clamp p - 2^12 is the low 12 bits of p
    logic        [25:0] cv;
    logic signed [11:0] pc;
    logic        [10:0] apv;
    assign cv  = (st == L_P6) ? 26'(p >>> 37) : 26'(p >>> 42);
    assign pc  = ((cv[25:13] != '0) || (cv[12:0] > 13'd5120)) ? 12'sd1024 :
                 ((cv[25:12] == '0) && (cv[11:10] != 2'b11))  ? -12'sd1024 : $signed(cv[11:0]);
    assign apv = 11'(pv < 0 ? -pv : pv);

    // the accumulator's one adder: x <= xa +- xb
    logic signed [26:0] xa, xb, xsum;
    logic               xsub;
    always_comb begin
        xa = x; xb = t34; xsub = 1'b0;
        case (st)
            L_P2:  begin xa = 27'(trim_offset); xsub = 1'b1; end             // offset - slope S27 >>> 6
            L_P3X: begin xb = t24; xsub = 1'b1; end                          // - Q (sq >> 7) >>> 7
            L_P10: xa = 27'sd16384;                                          // 2^14 + A_TT term
            L_PK:  begin xa = 27'(trim_offset); xb = '0; end                  // park the offset
            WAIT:  begin xb = $signed({9'd0, n, 6'd0}); xsub = 1'b1; end     // offset - (n << 6)
            L_C2:  xsub = 1'b1;                                              // - slope s >>> 6
            L_C4:  begin xb = t24; xsub = 1'b1; end                          // - Q sq >>> 14
            L_C9:  begin xa = 27'sd3456; xb = t37; end                       // 27 C + H term
            L_CE:  xb = t37;                                                 // + G term
            default: ;                                                       // + A_T, A_Z terms
        endcase
    end
    assign xsum = xsub ? xa - xb : xa + xb;

    // the divider: num = x; |num| and the bound |num| >> 7 >= n (|x| >= 2)
    logic        [25:0] mag;
    logic               big, n_zero;
    assign mag    = 26'(x[26] ? -x : x);
    assign n_zero = (n == 12'd0);
    assign big    = (mag[25:7] >= {7'd0, n});
    logic [13:0] r4, d1, d2, d3;
    logic        b1, b2, b3;
    assign r4 = {rem, pl[WB-1 -: 2]};
    assign {b1, d1} = {1'b0, r4} - {3'b000, n};
    assign {b2, d2} = {1'b0, r4} - {2'b00, n, 1'b0};
    assign {b3, d3} = {1'b0, r4} - {1'b0, n3};

    // the reading, saturated to 16 bits
    assign temp = (!x[26] && x[25:15] != '0) ? 16'sd32767 : (x[26] && x[25:15] != '1) ? -16'sd32768 : x[15:0];

    localparam logic signed [26:0] T_HI = 27'sd32767, T_LO = -27'sd32768;

    always_ff @(posedge ck or negedge rst_n)
        if (!rst_n) begin
            st   <= L_P1;
            run  <= 1'b0;
            cnt  <= '0;
            corr <= 1'b0;
            done <= 1'b0;
        end else if (run) begin
            if (cnt == 4'd0) begin
                run <= 1'b0;
                st  <= state_t'(st + 5'd1);
            end else cnt <= cnt - 4'd1;
        end else begin
            case (st)
                L_P1: begin
                    if (trim_code_s < 12'(S_FLOOR)) begin   // unfused: gain 1 (set below)
                        st <= L_PK;
                    end else begin
                        run <= 1'b1; cnt <= 4'd1;
                    end
                end
                L_P3X, L_P6, L_P12, L_PE, L_C4: st <= state_t'(st + 5'd1);
                L_P3, L_P9, L_C3:               begin run <= 1'b1; cnt <= 4'd2; end   // three digits
                L_P5, L_C8:                     begin run <= 1'b1; cnt <= 4'd3; end   // four digits
                L_PG:        st <= L_PK;
                L_PK:  begin st <= WAIT; corr <= 1'b1; end
                WAIT:  if (counts_ok) begin run <= 1'b1; cnt <= 4'd1; end
                L_DV:  begin
                    if (n_zero || big) begin st <= IDLE; done <= 1'b1; end
                    else begin run <= 1'b1; cnt <= 4'd8; end
                end
                L_CE:  begin st <= IDLE; done <= 1'b1; end
                IDLE:  ;
                default: begin run <= 1'b1; cnt <= 4'd1; end   // an operation of two digits
            endcase
        end

    // the accumulator (the chip's reset alone clears it: it holds the reading after done, while
    // rst_n may be low again)
    always_ff @(posedge ck or negedge hard_rst_n)
        if (!hard_rst_n) x <= '0;
        else if (!run)
            case (st)
                L_P2, L_P3X, L_P10, L_P11, L_PE, L_PK, L_C2, L_C4, L_C9, L_CE: x <= xsum;
                WAIT: if (counts_ok) x <= xsum;
                L_DV: if (n_zero)   x <= (x == 0) ? 27'sd3456 : x[26] ? T_LO : T_HI;
                      else if (big) x <= x[26] ? T_LO : T_HI;
                L_C7:  x <= {9'd0, p[51:34]};                    // m = q gain >> 14
                default: ;
            endcase

    // the multiplier's operands, the divider, and the registers between operations (each is
    // written before it is read in every run; the chip's reset alone clears them)
    always_ff @(posedge ck or negedge hard_rst_n)
        if (!hard_rst_n) begin
            a    <= '0;
            ph   <= '0;
            pl   <= '0;
            gain <= '0;
            neg  <= 1'b0;
        end else if (run) begin
            if (st == L_DV) begin                        // divider: two quotient bits a step
                if (!b3)      begin ph <= (WA+1)'(d3[11:0]); pl <= {pl[WB-3:0], 2'd3}; end
                else if (!b2) begin ph <= (WA+1)'(d2[11:0]); pl <= {pl[WB-3:0], 2'd2}; end
                else if (!b1) begin ph <= (WA+1)'(d1[11:0]); pl <= {pl[WB-3:0], 2'd1}; end
                else          begin ph <= (WA+1)'(r4[11:0]); pl <= {pl[WB-3:0], 2'd0}; end
            end else begin                               // multiplier step
                ph <= (WA+1)'(psum >>> D);
                pl <= {psum[D-1:0], pl[WB-1:D]};
            end
        end else
            case (st)
                // ---------------------------------------------------- process gain
                L_P1: begin                                  // trim_slope S27 (j = 8)
                    a <= WA'(trim_slope); ph <= '0; pl <= WB'({sv, 8'd0});
                    if (trim_code_s < 12'(S_FLOOR)) gain <= 15'd16384;
                end
                L_P2: begin a <= WA'($signed({1'b0, ads})); ph <= '0; pl <= WB'(ads); end   // (S27 - S_NOM)^2
                L_P3: begin a <= WA'(Q_Q);  ph <= '0; pl <= WB'(pm); end                     // Q_Q ((sq >> 7) << 7)
                L_P4: begin a <= WA'($signed({1'b0, nq})); ph <= '0; pl <= WB'({sv, 8'd0}); end  // nq S27 (j = 8)
                L_P5: begin a <= WA'(PT_Q); ph <= '0; pl <= WB'(pm); end                     // PT_Q ((u >> 11) << 19)
                L_P6: gain[11:0] <= pc;                                                      // p_t
                L_P8: begin a <= WA'($signed({1'b0, apv})); ph <= '0; pl <= WB'({apv, 2'd0}); end  // p_t^2 << 2
                L_P9: begin a <= WA'(A_TT); ph <= '0; pl <= WB'(pm); end                     // A_TT ((p_t^2 >> 6) << 8)
                L_P10: begin                                                                 // A_T p_t (j = 4)
                    a <= (pv < 0) ? -WA'(A_T) : WA'(A_T); ph <= '0; pl <= WB'({apv, 4'd0});
                end
                L_P11: begin a <= WA'(PZ_Q); ph <= '0; pl <= WB'({sv, 8'd0}); end            // S27 PZ_Q (j = 8)
                L_P12: gain[11:0] <= pc;                                                     // p_z
                L_P13: begin                                                                 // A_Z p_z (j = 4)
                    a <= (pv < 0) ? -WA'(A_Z) : WA'(A_Z); ph <= '0; pl <= WB'({apv, 4'd0});
                end
                L_PG:  gain <= (x[26] || x[25:13] == '0) ? 15'd8192 : (x[25:15] != '0) ? 15'd32767 : x[14:0];
                L_PK:  a <= WA'(trim_slope);                 // park the slope (the pins are read no more)
                // ---------------------------------------------------- reading
                WAIT: begin ph <= '0; pl <= WB'({sv, 8'd0}); end                           // trim_slope s (j = 8)
                L_C2: begin a <= WA'($signed({1'b0, ads})); ph <= '0; pl <= WB'(ads); end   // (s - S_NOM)^2
                L_C3: begin a <= WA'(Q_Q);  ph <= '0; pl <= WB'(pm); end                     // Q_Q sq
                L_C4: a <= WA'({2'b00, n} + {1'b0, n, 1'b0});                                // 3 n
                L_DV: begin                                  // |num| << 10 over n: the quotient's top bit is 0
                    neg <= x[26];
                    ph  <= (WA+1)'(mag[19:8]);
                    pl  <= {mag[7:0], 32'd0};
                end
                L_C6: begin a <= WA'($signed({1'b0, gain})); ph <= '0; end   // gain q (q is pl, zero above)
                L_C7: begin                                  // m = that >> 14 (into x too); m^2
                    a <= WA'($signed({1'b0, p[51:34]})); ph <= '0; pl <= WB'(p[51:34]);
                end
                L_C8: begin a <= WA'(H_Q * 16); ph <= '0; pl <= WB'(pm); end                // (H_Q << 4) m^2 (four digits)
                L_C9: begin                                  // +-G_Q m
                    a <= neg ? -WA'(G_Q) : WA'(G_Q); ph <= '0; pl <= WB'(x[17:0]);
                end
                default: ;
            endcase
endmodule
