// Gadring's correction engine: the process gain from the trim pins, then the reading (doc/engine.md).
`timescale 1ns/1ps
module gadring_engine #(
    parameter int S_NOM   = 1000,    // an unfused die's supply code; p_z's reference
    parameter int N_NOM   = 2000,    // with S_NOM, p_t's reference
    parameter int G_Q     = 102400,  // |G_Q| < 2^18, LSB 2^-8 C
    parameter int S_FLOOR = 512,     // least trim_code_s that is fused
    parameter int A_T     = 0,       // signed 18 bits, LSB 2^-12: gain per unit p_t
    parameter int A_TT    = 0,       // signed 18 bits, LSB 2^-12: gain per unit p_t^2
    parameter int A_Z     = 0        // signed 18 bits, LSB 2^-12: gain per unit p_z
) (
    input  logic               ck,           // zring clock
    input  logic               rst_n,        // asynchronous clear; the gain starts on its release
    input  logic               hard_rst_n,   // the chip's reset: clears the datapath registers
    input  logic signed [19:0] trim_offset,  // C27, LSB 2^-6 count (read while the gain is computed)
    input  logic signed [15:0] trim_slope,   // k, LSB 2^-12 count per S LSB (the same)
    input  logic        [11:0] trim_code_s,  // S27, the process register (the same, and at each reading)
    input  logic signed [15:0] trim_curv,    // QD, LSB 2^-20 count per S LSB^2 (static: read at each reading)
    input  logic signed [15:0] trim_sup_a,   // A, LSB 2^-22 per S LSB
    input  logic signed [15:0] trim_sup_b,   // B, LSB 2^-22 per S LSB per unit of z
    input  logic               counts_ok,    // n and s are final (a level in ck's domain)
    input  logic        [11:0] n,            // tring count (held from counts_ok to done)
    input  logic        [11:0] s,            // supply code
    output logic        [14:0] gain,         // process gain, LSB 2^-14, from const_ok until the reading
    output logic               const_ok,     // the gain is final (trim_offset and trim_slope are read no more)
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
    if (G_Q >= (1 <<< 18) || G_Q <= -(1 <<< 18))
        $error("gadring_engine: G_Q must lie within +-(2^18 - 1)");
    if (A_T >= (1 <<< 17) || A_T < -(1 <<< 17) || A_TT >= (1 <<< 17) || A_TT < -(1 <<< 17) ||
        A_Z >= (1 <<< 17) || A_Z < -(1 <<< 17))
        $error("gadring_engine: A_T, A_TT and A_Z must fit 18 signed bits");
    if (S_NOM < 0 || S_NOM > 4095)
        $error("gadring_engine: S_NOM must be a 12-bit code");

    // ------------------------------------------------------------------ state
    // st steps through the load cycles in this order; after each one that starts an operation,
    // run is set for its multiply (or divider) steps, and then st moves to the next load cycle.
    typedef enum logic [4:0] {
        L_P1, L_P2, L_P4, L_P5, L_P6, L_P8, L_P9, L_P10, L_P11, L_P12, L_P13, L_PE,
        L_PG, L_PK, WAIT, L_C2, L_C3, L_C4, L_DV, L_C6, L_C7, L_C8, L_C9, L_C11, L_C12, L_CE, IDLE
    } state_t;
    state_t     st;
    logic       run;                          // multiply or divider steps under way
    logic [3:0] cnt;                          // steps left, less one
    logic       corr;                         // the reading's part (the gain is final)

    logic signed [WA-1:0] a;
    logic signed [WA:0]   ph;
    logic        [WB-1:0] pl;
    logic signed [26:0]   x;                  // accumulator: n27, g, num, m, t (each under 2^26)
    // gr: the gain, then (from the reading's m0 on) the reading's magnitude before the supply term
    logic        [17:0]   gr;
    logic signed [11:0]   pv;                 // p_t, then p_z: gr's low bits until the gain is written
    assign pv = gr[11:0];
    logic                 neg;                // num < 0
    logic                 zneg;               // z < 0
    assign gain     = gr[14:0];
    assign const_ok = corr;
    // while the divider runs, the multiplier is idle: ph holds the remainder and a holds 3 n
    logic        [11:0]   rem;
    logic        [13:0]   n3;
    assign rem = ph[11:0];
    assign n3  = a[13:0];

    // ------------------------------------------------------------------ datapath
    // the multiplier step: ph + cin + a dig, dig as radix-4 Booth digits of {0, dig}, in a
    // carry-save tree; the low D bits' adder writes pl and cin, the high bits' adder ph, so that
    // ph + cin (phr) is the high part (doc/engine.md)
    logic        [D-1:0]  dig;
    logic                 cin;
    logic signed [WA:0]   phr;
    logic signed [WP-1:0] p;                  // {ph + cin, pl}
    assign dig = pl[D-1:0];
    assign phr = ph + (WA+1)'(cin);
    assign p   = {phr, pl};

    localparam int WS = WA + D + 1;
    logic [D+2:0]  e;                         // {0, dig} and the bit below it
    logic [WS-1:0] pp [6];
    assign e = {2'b00, dig, 1'b0};
    for (genvar k = 0; k < 6; k++) begin : g_pp
        logic          one, two;
        logic [WA:0]   m;
        logic [WS-1:0] v;
        assign one = e[2*k+1] ^ e[2*k];
        assign two = (e[2*k+2] & ~e[2*k+1] & ~e[2*k]) | (~e[2*k+2] & e[2*k+1] & e[2*k]);
        assign m   = one ? {a[WA-1], a} : two ? {a, 1'b0} : '0;
        assign v   = WS'($signed(m ^ {(WA+1){e[2*k+2]}})) << (2 * k);
        // the digit before's negation, at its weight; cin at bit 0
        if (k == 0)      assign pp[k] = v;
        else if (k == 1) assign pp[k] = {v[WS-1:1], e[2]};
        else if (k == 2) assign pp[k] = {v[WS-1:3], e[4], v[1], cin};
        else             assign pp[k] = {v[WS-1:2*k-1], e[2*k], v[2*k-3:0]};
    end

    function automatic logic [2*WS-1:0] csa(input logic [WS-1:0] x, y, z);
        return {x ^ y ^ z, WS'(((x & y) | (x & z) | (y & z)) << 1)};
    endfunction
    logic [WS-1:0] s1, c1, s2, c2, s3, c3, s4, c4, sf, cf;
    assign {s1, c1} = csa(WS'(ph), pp[0], pp[1]);
    assign {s2, c2} = csa(pp[2], pp[3], pp[4]);
    assign {s3, c3} = csa(s1, c1, s2);
    assign {s4, c4} = csa(s3, c3, c2);
    assign {sf, cf} = csa(s4, c4, pp[5]);
    logic [D:0]  lo;
    logic [WA:0] hi;
    assign lo = {1'b0, sf[D-1:0]} + {1'b0, cf[D-1:0]};
    // hi's upper half for either carry of its lower half
    logic [D:0]      hl;
    logic [WA-D:0]   hh0, hh1;
    assign hl  = {1'b0, sf[2*D-1:D]} + {1'b0, cf[2*D-1:D]};
    assign hh0 = sf[WS-1:2*D] + cf[WS-1:2*D];
    assign hh1 = sf[WS-1:2*D] + cf[WS-1:2*D] + 1'b1;
    assign hi  = {hl[D] ? hh1 : hh0, hl[D-1:0]};

    // A product P of c digits is p >>> (WB - D c): p >>> 20 for c = 2, p >>> 10 for c = 3, p
    // itself for c = 4. Each floor(P / 2^sh) that the accumulator takes is p >>> 24, 34 or 37,
    // with pl's operand loaded shifted left (j), or with its low bits cleared where the law
    // truncates it first.
    logic signed [26:0] t24, t26, t34, t36, t37;
    assign t24 = 27'(p >>> 24);
    assign t26 = 27'(p >>> 26);
    assign t34 = 27'(p >>> 34);
    assign t36 = 27'(p >>> 36);
    assign t37 = 27'(p >>> 37);
    // a product (c = 2) as the next operand, its low bits cleared where the law truncates it:
    // (u << 8) >> 19, << 19, that is u >> 11, << 19; (p_t^2 << 2) >> 8, << 8, that is p_t^2 >> 6,
    // << 8
    logic [35:0] pm, pmask;
    assign pmask = (st == L_P5) ? 36'h7ffff : (st == L_P9) ? 36'hff : 36'h0;
    assign pm    = p[55:20] & ~pmask;

    // the die's code (an unfused die's: S_NOM), S27 while the gain is computed, then s; and s's
    // distance from the die's code
    logic        [11:0] s27, sv;
    logic signed [13:0] ds;
    logic        [12:0] ads;
    assign s27 = (trim_code_s < 12'(S_FLOOR)) ? 12'(S_NOM) : trim_code_s;
    assign sv  = corr ? s : trim_code_s;
    assign ds  = $signed({2'b00, s}) - $signed({2'b00, s27});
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
            L_P10: xa = 27'sd16384;                                          // 2^14 + A_TT term
            L_PK:  begin xa = 27'(trim_offset); xb = '0; end                  // park the offset
            WAIT:  begin xb = $signed({9'd0, n, 6'd0}); xsub = 1'b1; end     // offset - (n << 6)
            L_C2:  xsub = 1'b1;                                              // - slope s >>> 6
            L_C4:  begin xb = t24; xsub = 1'b1; end                          // - QD ds^2 >>> 14
            L_C7:  begin xa = 27'(ds <<< 7); xsub = neg; end                 // z = (ds << 7) +- m0
            L_C9:  begin xa = 27'(trim_sup_a); xb = t36; xsub = zneg; end    // W = A +- B |z| >>> 16
            L_C12: begin xa = {9'd0, gr}; xb = t36; xsub = (ds < 0); end      // m = m0 +- f m0 >>> 16
            L_CE:  begin xa = 27'sd3456; xb = t37; end                       // 27 C + G term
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
                L_P2, L_P6, L_P12, L_PE, L_C4, L_C7: st <= state_t'(st + 5'd1);
                L_P9, L_C3:                     begin run <= 1'b1; cnt <= 4'd2; end   // three digits
                L_P5:                           begin run <= 1'b1; cnt <= 4'd3; end   // four digits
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
                L_P2, L_P10, L_P11, L_PE, L_PK, L_C2, L_C4, L_C7, L_C9, L_C12, L_CE: x <= xsum;
                WAIT: if (counts_ok) x <= xsum;
                L_DV: if (n_zero)   x <= (x == 0) ? 27'sd3456 : x[26] ? T_LO : T_HI;
                      else if (big) x <= x[26] ? T_LO : T_HI;
                default: ;
            endcase

    // the multiplier's operands, the divider, and the registers between operations (each is
    // written before it is read in every run; the chip's reset alone clears them)
    always_ff @(posedge ck or negedge hard_rst_n)
        if (!hard_rst_n) begin
            a    <= '0;
            ph   <= '0;
            cin  <= 1'b0;
            pl   <= '0;
            gr   <= '0;
            neg  <= 1'b0;
            zneg <= 1'b0;
        end else if (run) begin
            if (st == L_DV) begin                        // divider: two quotient bits a step
                cin <= 1'b0;
                if (!b3)      begin ph <= (WA+1)'(d3[11:0]); pl <= {pl[WB-3:0], 2'd3}; end
                else if (!b2) begin ph <= (WA+1)'(d2[11:0]); pl <= {pl[WB-3:0], 2'd2}; end
                else if (!b1) begin ph <= (WA+1)'(d1[11:0]); pl <= {pl[WB-3:0], 2'd1}; end
                else          begin ph <= (WA+1)'(r4[11:0]); pl <= {pl[WB-3:0], 2'd0}; end
            end else begin                               // multiplier step
                ph  <= hi;
                cin <= lo[D];
                pl  <= {lo[D-1:0], pl[WB-1:D]};
            end
        end else begin
            cin <= 1'b0;                                 // read (in phr) only in the cycle after a run
            case (st)
                // ---------------------------------------------------- process gain
                L_P1: begin                                  // trim_slope S27 (j = 8)
                    a <= WA'(trim_slope); ph <= '0; pl <= WB'({sv, 8'd0});
                    if (trim_code_s < 12'(S_FLOOR)) gr <= 18'd16384;
                end
                L_P4: begin a <= WA'($signed({1'b0, nq})); ph <= '0; pl <= WB'({sv, 8'd0}); end  // nq S27 (j = 8)
                L_P5: begin a <= WA'(PT_Q); ph <= '0; pl <= WB'(pm); end                     // PT_Q ((u >> 11) << 19)
                L_P6: gr[11:0] <= pc;                                                      // p_t
                L_P8: begin a <= WA'($signed({1'b0, apv})); ph <= '0; pl <= WB'({apv, 2'd0}); end  // p_t^2 << 2
                L_P9: begin a <= WA'(A_TT); ph <= '0; pl <= WB'(pm); end                     // A_TT ((p_t^2 >> 6) << 8)
                L_P10: begin                                                                 // A_T p_t (j = 4)
                    a <= (pv < 0) ? -WA'(A_T) : WA'(A_T); ph <= '0; pl <= WB'({apv, 4'd0});
                end
                L_P11: begin a <= WA'(PZ_Q); ph <= '0; pl <= WB'({sv, 8'd0}); end            // S27 PZ_Q (j = 8)
                L_P12: gr[11:0] <= pc;                                                     // p_z
                L_P13: begin                                                                 // A_Z p_z (j = 4)
                    a <= (pv < 0) ? -WA'(A_Z) : WA'(A_Z); ph <= '0; pl <= WB'({apv, 4'd0});
                end
                L_PG:  gr <= (x[26] || x[25:13] == '0) ? 18'd8192 : (x[25:15] != '0) ? 18'd32767 : {3'd0, x[14:0]};
                L_PK:  a <= WA'(trim_slope);                 // park the slope (the pins are read no more)
                // ---------------------------------------------------- reading
                WAIT: begin ph <= '0; pl <= WB'({sv, 8'd0}); end                           // trim_slope s (j = 8)
                L_C2: begin a <= WA'($signed({1'b0, ads})); ph <= '0; pl <= WB'(ads); end   // ds^2
                L_C3: begin a <= WA'(trim_curv); ph <= '0; pl <= WB'(pm); end                // QD ds^2
                L_C4: a <= WA'({2'b00, n} + {1'b0, n, 1'b0});                                // 3 n
                L_DV: begin                                  // |num| << 10 over n: the quotient's top bit is 0
                    neg <= x[26];
                    ph  <= (WA+1)'(mag[19:8]);
                    pl  <= {mag[7:0], 32'd0};
                end
                L_C6:  begin a <= WA'($signed({1'b0, gr[14:0]})); ph <= '0; end   // gain q (q is pl, zero above)
                L_C7:  gr <= p[51:34];                                                       // m0 = that >> 14
                L_C8:  begin a <= WA'(trim_sup_b); ph <= '0; pl <= WB'(mag[19:0]); zneg <= x[26]; end  // B |z|
                L_C9:  begin a <= xsum[WA-1:0]; ph <= '0; pl <= WB'(ads); end                // W (into x too) |ds|
                L_C11: begin a <= t26[WA-1:0]; ph <= '0; pl <= WB'(gr); end                  // f' m0
                L_C12: begin                                                                 // +-G_Q m (m into x too)
                    a <= neg ? -WA'(G_Q) : WA'(G_Q); ph <= '0; pl <= WB'(xsum[19:0]);
                end
                default: ;
            endcase
        end
endmodule
